# Fragment of feol/5_8_gatpoly.drc for tests/test_rules.py
  gat_a_value = drc_rules['Gat_a'].to_f
  gata_l1 = gatpoly_drw.width(gat_a_value.um, euclidian)
  gata_l1.output('Gat.a', "5.8. Gat.a : Min. GatPoly width: #{gat_a_value} µm")

  gat_b_value = drc_rules['Gat_b'].to_f
  gatb_l1 = gatpoly_drw.space(gat_b_value.um, euclidian)
  gatb_l1.output('Gat.b', "5.8. Gat.b :Min. GatPoly space or notch: #{gat_b_value} µm.")
