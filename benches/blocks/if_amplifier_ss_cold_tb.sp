IF amplifier block at ss_cold: operating point and gain

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -40
.param vdd=1.35 temp_c=-40

.include if_amplifier_bench.spice

.end
