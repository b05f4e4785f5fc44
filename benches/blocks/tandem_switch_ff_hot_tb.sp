Tandem switch of the mixer at ff_hot, 77 GHz band, small signal and -3 dBm

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125
.param vdd=1.65
.param temp_c=125

.control
set bands = ( 79 )
set levels = ( 1 2 )
.endc

.include tandem_switch_body.spice
.end
