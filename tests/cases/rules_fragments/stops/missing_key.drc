  gat_z_value = drc_rules['Gat_z'].to_f
  gatz_l1 = gatpoly_drw.width(gat_z_value.um, euclidian)
  gatz_l1.output('Gat.z', "5.8. Gat.z : Min. GatPoly width: #{gat_z_value} µm")
