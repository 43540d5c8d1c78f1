* =============================================================================
* ce_rx.sp -- clock receiver, two inverters
* =============================================================================

.subckt ce_rx in out vdd vss

* input stage
Nn_in   mid in  vss vss nmos_rvt l=20n nfin=16 $ mismatch ahead of the interchange is not cancelled
Np_in   mid in  vdd vdd pmos_rvt l=20n nfin=16 $ equal fins, rise and fall matched
Cmid    mid vss {cwire}

* output stage
Nn_out  out mid vss vss nmos_rvt l=20n nfin=16 $ its own mismatch counts as much as the first stage's
Np_out  out mid vdd vdd pmos_rvt l=20n nfin=16 $ drives the interchange and one clock buffer
Cout    out vss {cwire}

.ends ce_rx
