  mn_e_value = drc_rules['Mn_e'].to_f
  mn_e_width = drc_rules['Mn_e_w'].to_f / 2
  mn_e_l1 = metal2_drw.width(mn_e_width.um, euclidian)
  mn_e_l = metal2_drw.sep(mn_e_l1, mn_e_value.um, euclidian)
  mn_e_l.output("M2.e", "5.17. M2.e Min. space of Metal2 lines if, at least one line is wider than #{mn_e_width} µm is #{mn_e_value} um")
