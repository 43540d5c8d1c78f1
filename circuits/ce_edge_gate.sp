* ============================================================================
* ce_edge_gate.sp -- one detection edge per logic cycle on each input
* ============================================================================

.subckt ce_edge_gate c1 c2 win g1 g2 vdd vss

* ----------------------------------------------------------------------------
* Side 1
* ----------------------------------------------------------------------------

* replica of the divider's clock-to-win path
* The retime clock ck1 is the falling edge of c1 delayed like win is delayed
* from the reference edge, so the passed edge changes over exactly half a
* period from the reference edge. The interchange's two extra buffer stages
* stand in for the replica's two plain inverters, which are left out here.
* The stack of three sets the trim: 3-3-2 fins put the ambiguous point at the
* same place at every corner.
Nrep1p1     r1_1      c1       vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ precharged stage, four fins against the replica's mismatch
Nrep1n1     r1_1      c1       r1s_1    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ copies the flop's two-high stack
Nrep1t1     r1s_1     vdd      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ copies the flop's two-high stack
Nrep3p1     r3_1      r1_1     vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ copies the window decode
Nrep3n1     r3_1      r1_1     r3s_1    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}  $ three-high stack, trims the replica to win
Nrep3t1     r3s_1     vdd      r3u_1    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}  $ three-high stack, trims the replica to win
Nrep3u1     r3u_1     vdd      vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ three-high stack, trims the replica to win
Nrep4p1     ck1       r3_1     vdd      vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ fast retime clock edge into the open flop
Nrep4n1     ck1       r3_1     vss      vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ matches the p-device, clock load of 26 fins

* open flop, D = win, ua1 = not win
* The clock-to-open path is sized for speed, because open must be at 90 % of
* the supply 25 ps before the passed edge at ss. The input stage stays at one
* fin so that win, shared by both sides, keeps its light load. ua1 dips and
* open1 glitches while ay1 discharges at a clock edge that samples win low,
* which comes while c1 is low. While the clock is low, ua1 leaks and open1
* creeps to about 15 % of the supply at ss, below the stack's threshold. The
* close flop reads open1 through its own small inverter to keep the glitches
* and the fast open edge away from its hold time.
Nua1p1      a1_1      win      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum load on win
Nua1c1      ax1       ck1      a1_1     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nua1n1      ax1       win      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum load on win
Nua2c1      ay1       ck1      vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ precharges the wider ay node in half a period
Nua2n1      ay1       ax1      a2_1     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ ay falls well ahead of ua, limits the dip
Nua2t1      a2_1      ck1      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ ay falls well ahead of ua, limits the dip
Nua3p1      ua1       ay1      vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ restores ua after a dip
Nua3n1      ua1       ay1      a3_1     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed, clock to ua fall
Nua3t1      a3_1      ck1      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed, clock to ua fall
Nopen_p1    open1     ua1      vdd      vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ timed, open at 90 % well before the passed edge
Nopen_n1    open1     ua1      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ closing edge, a period of slack
Nopd_p1     opd1      ua1      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ slow copy of open for the close flop
Nopd_n1     opd1      ua1      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ slow copy of open for the close flop

* close flop, D = open1 one clock later, shut1 = not open1
* Closing after one clock passes one edge even when win is sampled high twice
* (win stays high a few ps longer than a period).
Nub1p1      b1_1      opd1     vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, input settles in half a period
Nub1c1      bx1       ck1      b1_1     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nub1n1      bx1       opd1     vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, input settles in half a period
Nub2c1      by1       ck1      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Nub2n1      by1       bx1      b2_1     vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ by settles before opd rises
Nub2t1      b2_1      ck1      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ by settles before opd rises
Nub3p1      shut1     by1      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ output, one gate input
Nub3n1      shut1     by1      b3_1     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against by, limits the output dip
Nub3t1      b3_1      ck1      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against by, limits the output dip

* g1 = c1 and open1 and shut1
Nand_pc1    n1        c1       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ falling edge of g1, not timed
Nand_po1    n1        open1    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ static during the edge
Nand_ps1    n1        shut1    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ static during the edge
Nand_nc1    n1        c1       n_s1     vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ timed edge, upper device
Nand_no1    n_s1      open1    n_t1     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ stack, strong so it adds little mismatch
Nand_ns1    n_t1      shut1    vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ stack, strong so it adds little mismatch
Ndrv_p1     g1        n1       vdd      vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ timed edge, strong against mismatch
Ndrv_n1     g1        n1       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ falling edge only starts the precharge

* ----------------------------------------------------------------------------
* Side 2
* ----------------------------------------------------------------------------

* replica of the divider's clock-to-win path
Nrep1p2     r1_2      c2       vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ precharged stage, four fins against the replica's mismatch
Nrep1n2     r1_2      c2       r1s_2    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ copies the flop's two-high stack
Nrep1t2     r1s_2     vdd      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ copies the flop's two-high stack
Nrep3p2     r3_2      r1_2     vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ copies the window decode
Nrep3n2     r3_2      r1_2     r3s_2    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}  $ three-high stack, trims the replica to win
Nrep3t2     r3s_2     vdd      r3u_2    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}  $ three-high stack, trims the replica to win
Nrep3u2     r3u_2     vdd      vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ three-high stack, trims the replica to win
Nrep4p2     ck2       r3_2     vdd      vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ fast retime clock edge into the open flop
Nrep4n2     ck2       r3_2     vss      vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ matches the p-device, clock load of 26 fins

* open flop, D = win, ua2 = not win
Nua1p2      a1_2      win      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum load on win
Nua1c2      ax2       ck2      a1_2     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nua1n2      ax2       win      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum load on win
Nua2c2      ay2       ck2      vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ precharges the wider ay node in half a period
Nua2n2      ay2       ax2      a2_2     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ ay falls well ahead of ua, limits the dip
Nua2t2      a2_2      ck2      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ ay falls well ahead of ua, limits the dip
Nua3p2      ua2       ay2      vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ restores ua after a dip
Nua3n2      ua2       ay2      a3_2     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed, clock to ua fall
Nua3t2      a3_2      ck2      vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ timed, clock to ua fall
Nopen_p2    open2     ua2      vdd      vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ timed, open at 90 % well before the passed edge
Nopen_n2    open2     ua2      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ closing edge, a period of slack
Nopd_p2     opd2      ua2      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ slow copy of open for the close flop
Nopd_n2     opd2      ua2      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ slow copy of open for the close flop

* close flop, D = open2 one clock later, shut2 = not open2
Nub1p2      b1_2      opd2     vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, input settles in half a period
Nub1c2      bx2       ck2      b1_2     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nub1n2      bx2       opd2     vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, input settles in half a period
Nub2c2      by2       ck2      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Nub2n2      by2       bx2      b2_2     vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ by settles before opd rises
Nub2t2      b2_2      ck2      vss      vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}  $ by settles before opd rises
Nub3p2      shut2     by2      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ output, one gate input
Nub3n2      shut2     by2      b3_2     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against by, limits the output dip
Nub3t2      b3_2      ck2      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against by, limits the output dip

* g2 = c2 and open2 and shut2
Nand_pc2    n2        c2       vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ falling edge of g2, not timed
Nand_po2    n2        open2    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ static during the edge
Nand_ps2    n2        shut2    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ static during the edge
Nand_nc2    n2        c2       n_s2     vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ timed edge, upper device
Nand_no2    n_s2      open2    n_t2     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ stack, strong so it adds little mismatch
Nand_ns2    n_t2      shut2    vss      vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ stack, strong so it adds little mismatch
Ndrv_p2     g2        n2       vdd      vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ timed edge, strong against mismatch
Ndrv_n2     g2        n2       vss      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ falling edge only starts the precharge

* ----------------------------------------------------------------------------
* Edge rate
* ----------------------------------------------------------------------------
* The g edge rate sets sigma_T. A capacitor sets it rather than a weak driver,
* so the strong drivers add little side-to-side offset.
Cg1          g1        vss  {10f*kcap}
Cg2          g2        vss  {10f*kcap}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_r1_1      r1_1      vss  {cwire}
Cw_r1s_1     r1s_1     vss  {cwire}
Cw_r3_1      r3_1      vss  {cwire}
Cw_r3s_1     r3s_1     vss  {cwire}
Cw_r3u_1     r3u_1     vss  {cwire}
Cw_ck1       ck1       vss  {cwire}
Cw_a1_1      a1_1      vss  {cwire}
Cw_ax1       ax1       vss  {cwire}
Cw_ay1       ay1       vss  {cwire}
Cw_a2_1      a2_1      vss  {cwire}
Cw_ua1       ua1       vss  {cwire}
Cw_a3_1      a3_1      vss  {cwire}
Cw_open1     open1     vss  {cwire}
Cw_opd1      opd1      vss  {cwire}
Cw_b1_1      b1_1      vss  {cwire}
Cw_bx1       bx1       vss  {cwire}
Cw_by1       by1       vss  {cwire}
Cw_b2_1      b2_1      vss  {cwire}
Cw_shut1     shut1     vss  {cwire}
Cw_b3_1      b3_1      vss  {cwire}
Cw_n1        n1        vss  {cwire}
Cw_n_s1      n_s1      vss  {cwire}
Cw_n_t1      n_t1      vss  {cwire}
Cw_g1        g1        vss  {cwire}
Cw_r1_2      r1_2      vss  {cwire}
Cw_r1s_2     r1s_2     vss  {cwire}
Cw_r3_2      r3_2      vss  {cwire}
Cw_r3s_2     r3s_2     vss  {cwire}
Cw_r3u_2     r3u_2     vss  {cwire}
Cw_ck2       ck2       vss  {cwire}
Cw_a1_2      a1_2      vss  {cwire}
Cw_ax2       ax2       vss  {cwire}
Cw_ay2       ay2       vss  {cwire}
Cw_a2_2      a2_2      vss  {cwire}
Cw_ua2       ua2       vss  {cwire}
Cw_a3_2      a3_2      vss  {cwire}
Cw_open2     open2     vss  {cwire}
Cw_opd2      opd2      vss  {cwire}
Cw_b1_2      b1_2      vss  {cwire}
Cw_bx2       bx2       vss  {cwire}
Cw_by2       by2       vss  {cwire}
Cw_b2_2      b2_2      vss  {cwire}
Cw_shut2     shut2     vss  {cwire}
Cw_b3_2      b3_2      vss  {cwire}
Cw_n2        n2        vss  {cwire}
Cw_n_s2      n_s2      vss  {cwire}
Cw_n_t2      n_t2      vss  {cwire}
Cw_g2        g2        vss  {cwire}

.ends ce_edge_gate
