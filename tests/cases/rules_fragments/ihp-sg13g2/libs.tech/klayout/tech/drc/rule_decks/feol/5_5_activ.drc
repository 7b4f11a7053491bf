# Fragment of feol/5_5_activ.drc for tests/test_rules.py
  act_b_value = drc_rules['Act_b'].to_f
  actb_l1 = activ_drw.space(act_b_value.um, euclidian)
  actb_l1.output('Act.b', "5.5. Act.b : Min. Activ space or notch: #{act_b_value} µm.")
