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
* Every stage is behind the swap, so its side-to-side offset splits the two
* orientations' thresholds, and the devices that time the rising edge of c
* are 8 fins. The first stage's n-device times c from the slow edge behind the
* pass gates. Its p-device has 4 fins, so the gate load on the pass gates is 12
* fins rather than 16, because that load adds to the receivers' uncancelled
* offset. Four stages rather than two delay c by about 12 ps at ss, which the
* edge gate's retime replica gives back, so the open signal gains that margin.

* m1 to c1
Nb1_pi      m1a       m1       vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ falling edge of c, small load on the pass gates
Nb1_ni      m1a       m1       vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge from the slow pass-gate output, strong
Nb1_p2      m1b       m1a      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb1_n2      m1b       m1a      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ brings the late falling edge back in
Nb1_p3      m1c       m1b      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ brings the late falling edge back in
Nb1_n3      m1c       m1b      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb1_po      c1        m1c      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb1_no      c1        m1c      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ falling edge clocks the edge gate's retime path

* m2 to c2
Nb2_pi      m2a       m2       vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ falling edge of c, small load on the pass gates
Nb2_ni      m2a       m2       vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge from the slow pass-gate output, strong
Nb2_p2      m2b       m2a      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb2_n2      m2b       m2a      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ brings the late falling edge back in
Nb2_p3      m2c       m2b      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ brings the late falling edge back in
Nb2_n3      m2c       m2b      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb2_po      c2        m2c      vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed edge, strong against mismatch
Nb2_no      c2        m2c      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ falling edge clocks the edge gate's retime path

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_swap_n    swap_n    vss  {cwire}
Cw_son       son       vss  {cwire}
Cw_soff      soff      vss  {cwire}
Cw_m1        m1        vss  {cwire}
Cw_m2        m2        vss  {cwire}
Cw_m1a       m1a       vss  {cwire}
Cw_m1b       m1b       vss  {cwire}
Cw_m1c       m1c       vss  {cwire}
Cw_m2a       m2a       vss  {cwire}
Cw_m2b       m2b       vss  {cwire}
Cw_m2c       m2c       vss  {cwire}
Cw_c1        c1        vss  {cwire}
Cw_c2        c2        vss  {cwire}

.ends ce_interchange
