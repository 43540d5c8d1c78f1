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
Nson_p      son       swap_n   vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ holds eight gates against the clock kicks
Nson_n      son       swap_n   vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ holds eight gates against the clock kicks
Nsof_p      soff      son      vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ holds eight gates against the clock kicks
Nsof_n      soff      son      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ holds eight gates against the clock kicks

* ----------------------------------------------------------------------------
* Pass gates
* ----------------------------------------------------------------------------
* Only the pass gates sit ahead of the interchange, so only their mismatch
* survives it. A wide gate into one inverter input adds about 2 ps, and its
* threshold shifts move that by a few percent.

* a to c1 and b to c2 with swap low
Nta1_n      a         soff     m1       vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Nta1_p      a         son      m1       vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Ntb2_n      b         soff     m2       vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Ntb2_p      b         son      m2       vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input

* b to c1 and a to c2 with swap high
Ntb1_n      b         son      m1       vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Ntb1_p      b         soff     m1       vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Nta2_n      a         son      m2       vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input
Nta2_p      a         soff     m2       vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ wide, low resistance against the buffer input

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Behind the switch, so their mismatch is cancelled by the interchange.
Nb1_pi      m1b       m1       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ small load on the pass gates
Nb1_ni      m1b       m1       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ small load on the pass gates
Nb1_po      c1        m1b      vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ drives the edge gate and its replica
Nb1_no      c1        m1b      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ drives the edge gate and its replica
Nb2_pi      m2b       m2       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ small load on the pass gates
Nb2_ni      m2b       m2       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ small load on the pass gates
Nb2_po      c2        m2b      vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ drives the edge gate and its replica
Nb2_no      c2        m2b      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ drives the edge gate and its replica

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
