Tandem switch of the mixer at tt, both bands

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.5
.param temp_c=27

.control
set bands = ( 79 24 )
set levels = ( 1 )
.endc

.include tandem_switch_body.spice
.end
