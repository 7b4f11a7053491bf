# At 25 um the taps fall every 25 um in the top and bottom rows and every 50 um in the others, so that
# each gap holds a trsd_1 (22.56 um). At 10 um no gap does and detailed placement fails on every latch.
tapcell -distance 25 -tapcell_master $::env(TAP_CELL_NAME)
