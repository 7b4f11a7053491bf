  mets_lay = [metal2_drw, metal3_drw]
  metal_start_index = 2

  mets_lay.each_with_index do |met_lay, index|
    met_no = index + metal_start_index

    mn_a_value = drc_rules['Mn_a'].to_f
    mn_a_l = met_lay.width(mn_a_value.um, euclidian)
    mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} μm.")

    # the width is not halved here, so the sizing keeps lines wider than twice Mn_e_w
    mn_e_value = drc_rules['Mn_e'].to_f
    mn_e_width = drc_rules['Mn_e_w'].to_f
    mn_e_length = drc_rules['Mn_e_cr'].to_f
    mn_e_l1 = met_lay.sized(-1 * mn_e_width.um).sized(mn_e_width.um)
    mn_e_l = met_lay.sep(mn_e_l1, mn_e_value.um, projection_limits(mn_e_length.um + 0.001.um, nil))
    mn_e_l.output("M#{met_no}.e",
                "5.17. M#{met_no}.e Min. space of Metal#{met_no} lines if, at least one line is wider than #{mn_e_width} µm and the parallel run is more than #{mn_e_length} µm is #{mn_e_value} um")
  end
