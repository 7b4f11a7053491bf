# Fragment of feol/5_14_cont.drc for tests/test_rules.py
  cnt_a_value = drc_rules['Cnt_a'].to_f
  cnt_a_l = cont_drw.width(cnt_a_value.um)
  cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")

  cnt_c_value = drc_rules['Cnt_c'].to_f
  cnt_c_l = cont_drw.enclosed(activ_drw, cnt_c_value.um, euclidian)
  cnt_c_l.output('Cnt.c', "5.14. Cnt.c Min. Activ enclosure of Cont is #{cnt_c_value} um")
