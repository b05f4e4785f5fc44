* 50 ohm 6 dB pi pad from port 1 to port 3, port 2 left in its own termination
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
rshunt1 p1 0 150.48
rseries p1 p3 37.35
rshunt3 p3 0 150.48
rhold p2 0 1meg
.control
set wr_singlescale
set wr_vecnames
sp dec 10 1e9 110e9
wrdata pi_pad.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
set appendwrite
sp lin 401 20e9 30e9
wrdata pi_pad.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
sp lin 34 77e9 110e9
wrdata pi_pad.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
