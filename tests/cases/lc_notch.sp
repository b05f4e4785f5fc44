* Series LC notch to ground on the line from port 2 to port 3, 79 GHz, 5 ohm loss
v1 p1 0 dc 0 ac 0 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
rhold p1 0 1meg
rline p2 p3 1e-3
lnotch p3 a 200p
cnotch a b 20.2925f
rnotch b 0 5
.control
set wr_singlescale
set wr_vecnames
sp dec 10 1e9 110e9
wrdata lc_notch.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
set appendwrite
sp lin 401 20e9 30e9
wrdata lc_notch.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
sp lin 34 77e9 110e9
wrdata lc_notch.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
