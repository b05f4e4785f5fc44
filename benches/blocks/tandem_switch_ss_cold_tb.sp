Tandem switch of the mixer at ss_cold, 77 GHz band

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.35
.param temp_c=-40

.control
set bands = ( 79 )
set levels = ( 1 )
.endc

.include tandem_switch_body.spice
.end
