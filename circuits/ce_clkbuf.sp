* =============================================================================
* ce_clkbuf.sp -- buffer from receiver to line and divider
* =============================================================================

.subckt ce_clkbuf in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=4  $ half the receiver, small load on it
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=4  $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=8  $ line input and four divider clocks
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=8  $ equal fins, rise and fall matched
Cout    out vss {cwire}

.ends ce_clkbuf
