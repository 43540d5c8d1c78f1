* =============================================================================
* ce_clkbuf.sp -- buffer from receiver to line and divider
* =============================================================================

.subckt ce_clkbuf in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ half the receiver, small load on it
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ line input and four divider clocks
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ equal fins, rise and fall matched
Cout    out vss {cwire}

.ends ce_clkbuf
