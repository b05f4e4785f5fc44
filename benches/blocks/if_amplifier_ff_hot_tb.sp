IF amplifier block at ff_hot: operating point and gain

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp 125
.param vdd=1.65 temp_c=125

.include if_amplifier_bench.spice

.end
