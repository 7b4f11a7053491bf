# Fragment of beol/5_17_metaln.drc for tests/test_rules.py
  mets_lay = [metal2_drw, metal3_drw]
  metal_start_index = 2

  mets_lay.each_with_index do |met_lay, index|
    met_no = index + metal_start_index
    mn_a_value = drc_rules['Mn_a'].to_f
    mn_a_l = met_lay.width(mn_a_value.um, euclidian)
    mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} μm.")
  end
