* =============================================================================
* ce_code_retime.sp -- code latches with load synchroniser and reset
* =============================================================================

.subckt ce_code_retime clk d_b0 d_b1 d_s0 d_s1 d_s2 d_s3 d_f0 d_f1 d_f2 d_f3 load rst_n
+ q_b0 q_b1 q_s0 q_s1 q_s2 q_s3 q_f0 q_f1 q_f2 q_f3 vdd vss

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* rst_n clears the code latches to band 0, coarse 0, fine 0, the logic's
* reset codes, and the synchroniser to load 0, so the first load after
* power-up changes nothing. Both hold while the line is stopped.
Nrs_n      rst    rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ four NOR gates, static
Nrs_p      rst    rst_n  vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ four NOR gates, static
Crst       rst    vss    {cwire}

* -----------------------------------------------------------------------------
* Delayed clock
* -----------------------------------------------------------------------------
* gclk rises three stages after the falling edge of clk. Each code then
* waits in its pair's shadow latch in the tap mux, which is open whenever
* the pair's select latch is shut, so this edge only has to keep clear of
* the short write near the start of each window. The line bench prints
* where every code arrives against its pair's window.
Nck_in     ck0    clk    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ the only load on the tap output
Nck_ip     ck0    clk    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ the only load on the tap output
Nck_dn     ck1    ck0    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ delay stage
Nck_dp     ck1    ck0    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ delay stage
Nck_n      ck     ck1    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ three flops, the enable latch and the gate
Nck_p      ck     ck1    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ three flops, the enable latch and the gate
Nckb_n     ckb    ck     vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ same load as ck
Nckb_p     ckb    ck     vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ same load as ck
Cck0       ck0    vss    {cwire}
Cck1       ck1    vss    {cwire}
Cck        ck     vss    {cwire}
Cckb       ckb    vss    {cwire}

* -----------------------------------------------------------------------------
* Load synchroniser, positive-edge flops on ck
* -----------------------------------------------------------------------------
* Flop 1 samples the load toggle asynchronously. Flops 1 and 2 form the
* synchroniser and flop 3 keeps the previous value for the toggle compare.

* flop 1
Nm1_tn     m1     ckb    load   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm1_tp     m1     ck     load   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm1_in     mb1    m1     rm1    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the slave gate only
Nm1_rn     rm1    rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Nm1_ip     mb1    m1     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the slave gate only
Nm1_rp     mb1    rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds mb high in reset
Nm1_fp     mp1    mb1    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Nm1_fpc    m1     ckb    mp1    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm1_fnc    m1     ck     mn1    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm1_fn     mn1    mb1    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Ns1_tn     s1     ck     mb1    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns1_tp     s1     ckb    mb1    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns1_in     q1     s1     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ light load, next flop and the compare
Ns1_rn     q1     rst    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds q low in reset
Ns1_ip     q1     s1     rq1    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NOR with rst, series pair as strong as one fin
Ns1_rp     rq1    rst    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ns1_fp     sp1    q1     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ns1_fpc    s1     ck     sp1    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns1_fnc    s1     ckb    sn1    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns1_fn     sn1    q1     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Cm1        m1     vss    {cwire}
Cmb1       mb1    vss    {cwire}
Cmp1       mp1    vss    {cwire}
Cmn1       mn1    vss    {cwire}
Cs1        s1     vss    {cwire}
Cq1        q1     vss    {cwire}
Csp1       sp1    vss    {cwire}
Csn1       sn1    vss    {cwire}
Crm1       rm1    vss    {cwire}
Crq1       rq1    vss    {cwire}

* flop 2
Nm2_tn     m2     ckb    q1     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm2_tp     m2     ck     q1     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm2_in     mb2    m2     rm2    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the slave gate only
Nm2_rn     rm2    rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Nm2_ip     mb2    m2     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the slave gate only
Nm2_rp     mb2    rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds mb high in reset
Nm2_fp     mp2    mb2    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Nm2_fpc    m2     ckb    mp2    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm2_fnc    m2     ck     mn2    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm2_fn     mn2    mb2    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Ns2_tn     s2     ck     mb2    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns2_tp     s2     ckb    mb2    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns2_in     q2     s2     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ light load, next flop and the compare
Ns2_rn     q2     rst    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds q low in reset
Ns2_ip     q2     s2     rq2    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NOR with rst, series pair as strong as one fin
Ns2_rp     rq2    rst    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ns2_fp     sp2    q2     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ns2_fpc    s2     ck     sp2    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns2_fnc    s2     ckb    sn2    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns2_fn     sn2    q2     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Cm2        m2     vss    {cwire}
Cmb2       mb2    vss    {cwire}
Cmp2       mp2    vss    {cwire}
Cmn2       mn2    vss    {cwire}
Cs2        s2     vss    {cwire}
Cq2        q2     vss    {cwire}
Csp2       sp2    vss    {cwire}
Csn2       sn2    vss    {cwire}
Crm2       rm2    vss    {cwire}
Crq2       rq2    vss    {cwire}

* flop 3
Nm3_tn     m3     ckb    q2     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm3_tp     m3     ck     q2     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Nm3_in     mb3    m3     rm3    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the slave gate only
Nm3_rn     rm3    rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Nm3_ip     mb3    m3     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the slave gate only
Nm3_rp     mb3    rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds mb high in reset
Nm3_fp     mp3    mb3    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Nm3_fpc    m3     ckb    mp3    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm3_fnc    m3     ck     mn3    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Nm3_fn     mn3    mb3    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Ns3_tn     s3     ck     mb3    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns3_tp     s3     ckb    mb3    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck high
Ns3_in     q3     s3     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ light load, next flop and the compare
Ns3_rn     q3     rst    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ holds q low in reset
Ns3_ip     q3     s3     rq3    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NOR with rst, series pair as strong as one fin
Ns3_rp     rq3    rst    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ns3_fp     sp3    q3     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ns3_fpc    s3     ck     sp3    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns3_fnc    s3     ckb    sn3    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck low
Ns3_fn     sn3    q3     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Cm3        m3     vss    {cwire}
Cmb3       mb3    vss    {cwire}
Cmp3       mp3    vss    {cwire}
Cmn3       mn3    vss    {cwire}
Cs3        s3     vss    {cwire}
Cq3        q3     vss    {cwire}
Csp3       sp3    vss    {cwire}
Csn3       sn3    vss    {cwire}
Crm3       rm3    vss    {cwire}
Crq3       rq3    vss    {cwire}

* -----------------------------------------------------------------------------
* Toggle compare, enb = q2 xnor q3
* -----------------------------------------------------------------------------
Nx_na      enb    q2     xa     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_nb      xa     s3     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_nc      enb    s2     xc     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_nd      xc     q3     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_pa      xp     q2     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_pb      xp     s3     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_pc      enb    s2     xp     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Nx_pd      enb    q3     xp     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ half a period to settle
Cenb       enb    vss    {cwire}
Cxa        xa     vss    {cwire}
Cxc        xc     vss    {cwire}
Cxp        xp     vss    {cwire}

* -----------------------------------------------------------------------------
* Clock gate
* -----------------------------------------------------------------------------
* ck lags ck0 by two stages. The enable latch closes on ck before the new
* compare result arrives, and its input is steady while ck0 is high, so gclk
* carries exactly one full pulse after each toggle.
Ne_tn      e      ckb    enb    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Ne_tp      e      ck     enb    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with ck low
Ne_in      enl    e      vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the gate only
Ne_rn      enl    rst    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ shuts the clock gate in reset
Ne_ip      enl    e      re     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NOR with rst, series pair as strong as one fin
Ne_rp      re     rst    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ne_fp      efp    enl    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ne_fpc     e      ckb    efp    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Ne_fnc     e      ck     efn    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with ck high
Ne_fn      efn    enl    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ng_na      gclkb  ck0    gn     vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ series pair, ten latch gates and gclk
Ng_nb      gn     enl    vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ series pair, ten latch gates and gclk
Ng_pa      gclkb  ck0    vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ ten latch gates and gclk
Ng_pb      gclkb  enl    vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ ten latch gates and gclk
Ng_n       gclk   gclkb  vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ ten latch gates
Ng_p       gclk   gclkb  vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ ten latch gates
Ce         e      vss    {cwire}
Cenl       enl    vss    {cwire}
Cefp       efp    vss    {cwire}
Cefn       efn    vss    {cwire}
Cre        re     vss    {cwire}
Cgclkb     gclkb  vss    {cwire}
Cgn        gn     vss    {cwire}
Cgclk      gclk   vss    {cwire}

* Select clocks
* Select bit k reaches its latches k mux levels later than bit 0, because the
* window of a level-k pair lies k levels behind the taps. Two inverters and a
* gate load stand in for one mux level at every corner.
Ngb1_n     gclkb1 gclk   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one mux level per two stages
Ngb1_p     gclkb1 gclk   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngl1       vss    gclkb1 vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ gate load, matches the level delay
Ngk1_n     gclk1  gclkb1 vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngk1_p     gclk1  gclkb1 vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngb2_n     gclkb2 gclk1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngb2_p     gclkb2 gclk1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngl2       vss    gclkb2 vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngk2_n     gclk2  gclkb2 vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngk2_p     gclk2  gclkb2 vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngb3_n     gclkb3 gclk2  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngb3_p     gclkb3 gclk2  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngl3       vss    gclkb3 vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngk3_n     gclk3  gclkb3 vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ngk3_p     gclk3  gclkb3 vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Cgclkb1    gclkb1 vss   {cwire}
Cgclk1     gclk1  vss   {cwire}
Cgclkb2    gclkb2 vss   {cwire}
Cgclk2     gclk2  vss   {cwire}
Cgclkb3    gclkb3 vss   {cwire}
Cgclk3     gclk3  vss   {cwire}

* -----------------------------------------------------------------------------
* Code latches, open for the gclk pulse
* -----------------------------------------------------------------------------
* Latches are enough here because the codes settle a logic cycle before
* the toggle and stay put for the whole pulse.

* b0
Nt_b0_n    x_b0   gclk   d_b0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_b0_p    x_b0   gclkb  d_b0   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_b0_n    xb_b0  x_b0   r_b0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_b0_n    r_b0   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_b0_p    xb_b0  x_b0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_b0_p    xb_b0  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_b0_p    fp_b0  xb_b0  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_b0_pc   x_b0   gclk   fp_b0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_b0_nc   x_b0   gclkb  fn_b0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_b0_n    fn_b0  xb_b0  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_b0_n    y_b0   x_b0   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ about fan-out 3 into the output stage
Ny_b0_p    y_b0   x_b0   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ about fan-out 3 into the output stage
No_b0_n    q_b0   y_b0   vss    vss  nmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ 80 switch gates within 60 ps at ss
No_b0_p    q_b0   y_b0   vdd    vdd  pmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ 80 switch gates within 60 ps at ss
Cx_b0      x_b0   vss    {cwire}
Cxb_b0     xb_b0  vss    {cwire}
Cr_b0      r_b0   vss    {cwire}
Cfp_b0     fp_b0  vss    {cwire}
Cfn_b0     fn_b0  vss    {cwire}
Cy_b0      y_b0   vss    {cwire}
Cq_b0      q_b0   vss    {cwire}

* b1
Nt_b1_n    x_b1   gclk   d_b1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_b1_p    x_b1   gclkb  d_b1   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_b1_n    xb_b1  x_b1   r_b1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_b1_n    r_b1   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_b1_p    xb_b1  x_b1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_b1_p    xb_b1  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_b1_p    fp_b1  xb_b1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_b1_pc   x_b1   gclk   fp_b1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_b1_nc   x_b1   gclkb  fn_b1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_b1_n    fn_b1  xb_b1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_b1_n    y_b1   x_b1   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ about fan-out 3 into the output stage
Ny_b1_p    y_b1   x_b1   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ about fan-out 3 into the output stage
No_b1_n    q_b1   y_b1   vss    vss  nmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ 80 switch gates within 60 ps at ss
No_b1_p    q_b1   y_b1   vdd    vdd  pmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ 80 switch gates within 60 ps at ss
Cx_b1      x_b1   vss    {cwire}
Cxb_b1     xb_b1  vss    {cwire}
Cr_b1      r_b1   vss    {cwire}
Cfp_b1     fp_b1  vss    {cwire}
Cfn_b1     fn_b1  vss    {cwire}
Cy_b1      y_b1   vss    {cwire}
Cq_b1      q_b1   vss    {cwire}

* s0
Nt_s0_n    x_s0   gclk   d_s0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_s0_p    x_s0   gclkb  d_s0   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_s0_n    xb_s0  x_s0   r_s0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_s0_n    r_s0   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_s0_p    xb_s0  x_s0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_s0_p    xb_s0  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_s0_p    fp_s0  xb_s0  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_s0_pc   x_s0   gclk   fp_s0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s0_nc   x_s0   gclkb  fn_s0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s0_n    fn_s0  xb_s0  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_s0_n    y_s0   x_s0   vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ fan-out 3 into the output stage
Ny_s0_p    y_s0   x_s0   vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ fan-out 3 into the output stage
No_s0_n    q_s0   y_s0   vss    vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ writes eight open select latches against their keepers
No_s0_p    q_s0   y_s0   vdd    vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ writes eight open select latches against their keepers
Cx_s0      x_s0   vss    {cwire}
Cxb_s0     xb_s0  vss    {cwire}
Cr_s0      r_s0   vss    {cwire}
Cfp_s0     fp_s0  vss    {cwire}
Cfn_s0     fn_s0  vss    {cwire}
Cy_s0      y_s0   vss    {cwire}
Cq_s0      q_s0   vss    {cwire}

* s1
Nt_s1_n    x_s1   gclk1  d_s1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_s1_p    x_s1   gclkb1 d_s1   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_s1_n    xb_s1  x_s1   r_s1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_s1_n    r_s1   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_s1_p    xb_s1  x_s1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_s1_p    xb_s1  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_s1_p    fp_s1  xb_s1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_s1_pc   x_s1   gclk1  fp_s1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s1_nc   x_s1   gclkb1 fn_s1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s1_n    fn_s1  xb_s1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_s1_n    y_s1   x_s1   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_s1_p    y_s1   x_s1   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_s1_n    q_s1   y_s1   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
No_s1_p    q_s1   y_s1   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
Cx_s1      x_s1   vss    {cwire}
Cxb_s1     xb_s1  vss    {cwire}
Cr_s1      r_s1   vss    {cwire}
Cfp_s1     fp_s1  vss    {cwire}
Cfn_s1     fn_s1  vss    {cwire}
Cy_s1      y_s1   vss    {cwire}
Cq_s1      q_s1   vss    {cwire}

* s2
Nt_s2_n    x_s2   gclk2  d_s2   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_s2_p    x_s2   gclkb2 d_s2   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_s2_n    xb_s2  x_s2   r_s2   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_s2_n    r_s2   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_s2_p    xb_s2  x_s2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_s2_p    xb_s2  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_s2_p    fp_s2  xb_s2  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_s2_pc   x_s2   gclk2  fp_s2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s2_nc   x_s2   gclkb2 fn_s2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s2_n    fn_s2  xb_s2  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_s2_n    y_s2   x_s2   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_s2_p    y_s2   x_s2   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_s2_n    q_s2   y_s2   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
No_s2_p    q_s2   y_s2   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
Cx_s2      x_s2   vss    {cwire}
Cxb_s2     xb_s2  vss    {cwire}
Cr_s2      r_s2   vss    {cwire}
Cfp_s2     fp_s2  vss    {cwire}
Cfn_s2     fn_s2  vss    {cwire}
Cy_s2      y_s2   vss    {cwire}
Cq_s2      q_s2   vss    {cwire}

* s3
Nt_s3_n    x_s3   gclk3  d_s3   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_s3_p    x_s3   gclkb3 d_s3   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_s3_n    xb_s3  x_s3   r_s3   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_s3_n    r_s3   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_s3_p    xb_s3  x_s3   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_s3_p    xb_s3  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_s3_p    fp_s3  xb_s3  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_s3_pc   x_s3   gclk3  fp_s3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s3_nc   x_s3   gclkb3 fn_s3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_s3_n    fn_s3  xb_s3  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_s3_n    y_s3   x_s3   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_s3_p    y_s3   x_s3   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_s3_n    q_s3   y_s3   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
No_s3_p    q_s3   y_s3   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ writes its open select latches against their keepers
Cx_s3      x_s3   vss    {cwire}
Cxb_s3     xb_s3  vss    {cwire}
Cr_s3      r_s3   vss    {cwire}
Cfp_s3     fp_s3  vss    {cwire}
Cfn_s3     fn_s3  vss    {cwire}
Cy_s3      y_s3   vss    {cwire}
Cq_s3      q_s3   vss    {cwire}

* f0
Nt_f0_n    x_f0   gclk   d_f0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_f0_p    x_f0   gclkb  d_f0   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_f0_n    xb_f0  x_f0   r_f0   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_f0_n    r_f0   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_f0_p    xb_f0  x_f0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_f0_p    xb_f0  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_f0_p    fp_f0  xb_f0  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_f0_pc   x_f0   gclk   fp_f0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f0_nc   x_f0   gclkb  fn_f0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f0_n    fn_f0  xb_f0  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_f0_n    y_f0   x_f0   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_f0_p    y_f0   x_f0   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_f0_n    q_f0   y_f0   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
No_f0_p    q_f0   y_f0   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
Cx_f0      x_f0   vss    {cwire}
Cxb_f0     xb_f0  vss    {cwire}
Cr_f0      r_f0   vss    {cwire}
Cfp_f0     fp_f0  vss    {cwire}
Cfn_f0     fn_f0  vss    {cwire}
Cy_f0      y_f0   vss    {cwire}
Cq_f0      q_f0   vss    {cwire}

* f1
Nt_f1_n    x_f1   gclk   d_f1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_f1_p    x_f1   gclkb  d_f1   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_f1_n    xb_f1  x_f1   r_f1   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_f1_n    r_f1   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_f1_p    xb_f1  x_f1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_f1_p    xb_f1  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_f1_p    fp_f1  xb_f1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_f1_pc   x_f1   gclk   fp_f1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f1_nc   x_f1   gclkb  fn_f1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f1_n    fn_f1  xb_f1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_f1_n    y_f1   x_f1   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_f1_p    y_f1   x_f1   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_f1_n    q_f1   y_f1   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
No_f1_p    q_f1   y_f1   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
Cx_f1      x_f1   vss    {cwire}
Cxb_f1     xb_f1  vss    {cwire}
Cr_f1      r_f1   vss    {cwire}
Cfp_f1     fp_f1  vss    {cwire}
Cfn_f1     fn_f1  vss    {cwire}
Cy_f1      y_f1   vss    {cwire}
Cq_f1      q_f1   vss    {cwire}

* f2
Nt_f2_n    x_f2   gclk   d_f2   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_f2_p    x_f2   gclkb  d_f2   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_f2_n    xb_f2  x_f2   r_f2   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_f2_n    r_f2   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_f2_p    xb_f2  x_f2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_f2_p    xb_f2  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_f2_p    fp_f2  xb_f2  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_f2_pc   x_f2   gclk   fp_f2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f2_nc   x_f2   gclkb  fn_f2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f2_n    fn_f2  xb_f2  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_f2_n    y_f2   x_f2   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_f2_p    y_f2   x_f2   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_f2_n    q_f2   y_f2   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
No_f2_p    q_f2   y_f2   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
Cx_f2      x_f2   vss    {cwire}
Cxb_f2     xb_f2  vss    {cwire}
Cr_f2      r_f2   vss    {cwire}
Cfp_f2     fp_f2  vss    {cwire}
Cfn_f2     fn_f2  vss    {cwire}
Cy_f2      y_f2   vss    {cwire}
Cq_f2      q_f2   vss    {cwire}

* f3
Nt_f3_n    x_f3   gclk   d_f3   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Nt_f3_p    x_f3   gclkb  d_f3   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ open for one pulse per load
Ni_f3_n    xb_f3  x_f3   r_f3   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ NAND with rst_n, drives the hold gate only
Nr_f3_n    r_f3   rst_n  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ series pair as strong as one fin
Ni_f3_p    xb_f3  x_f3   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold gate only
Nr_f3_p    xb_f3  rst_n  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ in reset the hold loop clears x
Nf_f3_p    fp_f3  xb_f3  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Nf_f3_pc   x_f3   gclk   fp_f3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f3_nc   x_f3   gclkb  fn_f3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with gclk low
Nf_f3_n    fn_f3  xb_f3  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold
Ny_f3_n    y_f3   x_f3   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
Ny_f3_p    y_f3   x_f3   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ fan-out 3 into the output stage
No_f3_n    q_f3   y_f3   vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
No_f3_p    q_f3   y_f3   vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ 16 switch gates within 60 ps at ss
Cx_f3      x_f3   vss    {cwire}
Cxb_f3     xb_f3  vss    {cwire}
Cr_f3      r_f3   vss    {cwire}
Cfp_f3     fp_f3  vss    {cwire}
Cfn_f3     fn_f3  vss    {cwire}
Cy_f3      y_f3   vss    {cwire}
Cq_f3      q_f3   vss    {cwire}

.ends ce_code_retime
