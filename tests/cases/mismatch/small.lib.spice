* Two-bin nfet_01v8 for the mismatch parser tests
.lib tt_mm
.param mc_mm_switch=1
.include small_models.spice
.endl tt_mm
