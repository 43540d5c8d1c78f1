* =============================================================================
* ce_rx.sp -- clock receiver, pick-off and drive stages
* =============================================================================
* The pick-off stage's input is part of a tree leaf's load, and the tree
* replica carries an identical stage on its judged leaf.
*
* Only the rising input edge is timed. Its delay follows the pick-off
* n-device's threshold over the slope of the leaf edge, and hardly the
* p-device's, so the n-device takes most of the 16-fin gate budget. The
* falling output then comes 7 to 14 ps late across the corners, and the clock
* buffer and the interchange take that back out.

.subckt ce_rx in out vdd vss

* Pick-off stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=11 asej={11*ajfin} adej={11*ajfin} psej={11*pjfin} pdej={11*pjfin}  $ sets the timed edge, its mismatch is not cancelled
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=5  asej={5*ajfin}  adej={5*ajfin}  psej={5*pjfin}  pdej={5*pjfin}   $ rest of the budget, untimed edge
Cmid    mid vss {cwire}

* Drive stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ brings the late falling edge back in
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}  $ timed edge into the interchange and one clock buffer
Cout    out vss {cwire}

.ends ce_rx
