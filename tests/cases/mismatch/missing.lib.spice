* Library whose model file is absent
.lib tt_mm
.param mc_mm_switch=1
.include absent_models.spice
.endl tt_mm
