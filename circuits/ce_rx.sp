* =============================================================================
* ce_rx.sp -- clock receiver, pick-off and drive stages
* =============================================================================
* The pick-off stage's input is part of a tree leaf's load, and the tree
* replica carries an identical stage on its judged leaf.

.subckt ce_rx in out vdd vss

* Pick-off stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=8  asej={8*ajfin}  adej={8*ajfin}  psej={8*pjfin}  pdej={8*pjfin}   $ as large as the leaf load allows, its mismatch is not cancelled
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=8  asej={8*ajfin}  adej={8*ajfin}  psej={8*pjfin}  pdej={8*pjfin}   $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* Drive stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ fan-out 2 from the pick-off stage
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ drives the interchange and one clock buffer
Cout    out vss {cwire}

.ends ce_rx
