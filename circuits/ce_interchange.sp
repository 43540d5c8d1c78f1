* ============================================================================
* ce_interchange.sp -- symmetric 2x2 edge-interchange switch
* ============================================================================

.subckt ce_interchange a b swap c1 c2 vdd vss

* ----------------------------------------------------------------------------
* Swap drivers
* ----------------------------------------------------------------------------
* The clock edges kick the pass-gate controls through the gate overlap, so
* both controls are driven hard here and the swap input sees one small gate.
Nsw_p       swap_n    swap     vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one small load on the logic output
Nsw_n       swap_n    swap     vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one small load on the logic output
Nson_p      son       swap_n   vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ holds eight wide gates against the clock kicks
Nson_n      son       swap_n   vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ holds eight wide gates against the clock kicks
Nsof_p      soff      son      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ holds eight wide gates against the clock kicks
Nsof_n      soff      son      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ holds eight wide gates against the clock kicks

* ----------------------------------------------------------------------------
* Pass gates
* ----------------------------------------------------------------------------
* Only the pass gates sit ahead of the interchange, so only their mismatch
* survives it. Eight fins leave two thirds of what four fins left. Wider
* gates load the receivers enough to lose that gain again.

* a to c1 and b to c2 with swap low
Nta1_n      a         soff     m1       vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Nta1_p      a         son      m1       vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Ntb2_n      b         soff     m2       vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Ntb2_p      b         son      m2       vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange

* b to c1 and a to c2 with swap high
Ntb1_n      b         son      m1       vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Ntb1_p      b         soff     m1       vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Nta2_n      a         son      m2       vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange
Nta2_p      a         soff     m2       vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ wide, its mismatch survives the interchange

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Their side-to-side offset splits the two orientations' thresholds, so the
* timed devices of the second stage are strong. The first stage stays small,
* because its gates load the pass gates and that load adds to the receivers'
* uncancelled offset. Its p-device keeps two fins, since the falling edge that
* it times clocks the edge gate's retime path.
Nb1_pi      m1b       m1       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ times the retime edge, small load on the pass gates
Nb1_ni      m1b       m1       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ timed edge, one fin over the old load on the pass gates
Nb1_po      c1        m1b      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb1_no      c1        m1b      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ strong, brings the late falling edge back in
Nb2_pi      m2b       m2       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ times the retime edge, small load on the pass gates
Nb2_ni      m2b       m2       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ timed edge, one fin over the old load on the pass gates
Nb2_po      c2        m2b      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb2_no      c2        m2b      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ strong, brings the late falling edge back in

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_swap_n    swap_n    vss  {cwire}
Cw_son       son       vss  {cwire}
Cw_soff      soff      vss  {cwire}
Cw_m1        m1        vss  {cwire}
Cw_m2        m2        vss  {cwire}
Cw_m1b       m1b       vss  {cwire}
Cw_m2b       m2b       vss  {cwire}
Cw_c1        c1        vss  {cwire}
Cw_c2        c2        vss  {cwire}

.ends ce_interchange
