* =============================================================================
* ce_out_buf.sp -- clock buffer into the tree root
* =============================================================================

.subckt ce_out_buf in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ small load on the fine line's last node
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ about fan-out 2 from the input stage
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ fast root edge keeps the tree's duty intact
Cout    out vss {cwire}

.ends ce_out_buf
