* =============================================================================
* ce_out_buf.sp -- clock buffer into the tree root
* =============================================================================

.subckt ce_out_buf in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=2  $ small load on the fine line's last node
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=2  $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=4  $ about fan-out 2 from the input stage
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=4  $ fast root edge keeps the tree's duty intact
Cout    out vss {cwire}

.ends ce_out_buf
