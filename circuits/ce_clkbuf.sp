* =============================================================================
* ce_clkbuf.sp -- buffer from receiver to line and divider
* =============================================================================

* The receiver's falling edge comes late, so both stages are skewed the other
* way to give the line and divider their duty cycle back.

.subckt ce_clkbuf in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ weak, holds the rising output back
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=5 asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}  $ strong, hurries the late falling output
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ strong, hurries the late falling output
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ line input and four divider clocks
Cout    out vss {cwire}

.ends ce_clkbuf
