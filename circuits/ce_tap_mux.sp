* =============================================================================
* ce_tap_mux.sp -- 16:1 Gray-coded tap selector with select latches
* =============================================================================
* Each level is a pair of clocked inverters switched by one Gray bit, and the
* taps are placed so that a one-bit change only swaps the old tap for the
* new one. Every level inverts, so each edge meets as many rising as falling
* stages and the duty cycle survives at low supply, where a pass-gate tree
* would not.
*
* A select may only switch a stage while both of its inputs are equal. Each
* pair of stage inputs therefore has its own select latch, open only while
* both inputs of that pair carry low taps: both inputs low at levels 0 and 2,
* both high at levels 1 and 3, whose inputs are inverted taps. The window
* follows the taps and the levels in front at every corner, which no fixed
* delay from the output can do.

.subckt ce_tap_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 out vdd vss

* Select complements
* Each complement is as strong as the code flop's driver of its select, so
* both sides of a latch are written alike.
Nsp0    s0b    s0    vdd    vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}      $ as the code driver on s0, eight latches
Nsn0    s0b    s0    vss    vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}      $ as the code driver on s0, eight latches
Nsp1    s1b    s1    vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s1
Nsn1    s1b    s1    vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s1
Nsp2    s2b    s2    vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s2
Nsn2    s2b    s2    vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s2
Nsp3    s3b    s3    vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s3
Nsn3    s3b    s3    vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}           $ as the code driver on s3

* Level 0 (s0), one clocked inverter on every tap
Na0pd   a0p    t0    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ the only load on the tap, as for every tap
Na0pe   m0_0   s0_0  a0p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ enable next to the output, small output junction
Na0ne   m0_0   s0b_0 a0n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ enable next to the output, small output junction
Na0nd   a0n    t0    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ the only load on the tap, as for every tap
Na1pd   a1p    t1    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na1pe   m0_0   s0b_0 a1p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na1ne   m0_0   s0_0  a1n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na1nd   a1n    t1    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na3pd   a3p    t3    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na3pe   m0_1   s0_1  a3p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na3ne   m0_1   s0b_1 a3n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na3nd   a3n    t3    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na2pd   a2p    t2    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na2pe   m0_1   s0b_1 a2p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na2ne   m0_1   s0_1  a2n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na2nd   a2n    t2    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na7pd   a7p    t7    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na7pe   m0_2   s0_2  a7p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na7ne   m0_2   s0b_2 a7n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na7nd   a7n    t7    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na6pd   a6p    t6    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na6pe   m0_2   s0b_2 a6p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na6ne   m0_2   s0_2  a6n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na6nd   a6n    t6    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na4pd   a4p    t4    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na4pe   m0_3   s0_3  a4p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na4ne   m0_3   s0b_3 a4n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na4nd   a4n    t4    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na5pd   a5p    t5    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na5pe   m0_3   s0b_3 a5p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na5ne   m0_3   s0_3  a5n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na5nd   a5n    t5    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na15pd  a15p   t15   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na15pe  m0_4   s0_4  a15p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na15ne  m0_4   s0b_4 a15n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na15nd  a15n   t15   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na14pd  a14p   t14   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na14pe  m0_4   s0b_4 a14p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na14ne  m0_4   s0_4  a14n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na14nd  a14n   t14   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na12pd  a12p   t12   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na12pe  m0_5   s0_5  a12p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na12ne  m0_5   s0b_5 a12n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na12nd  a12n   t12   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na13pd  a13p   t13   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na13pe  m0_5   s0b_5 a13p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na13ne  m0_5   s0_5  a13n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na13nd  a13n   t13   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na8pd   a8p    t8    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na8pe   m0_6   s0_6  a8p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na8ne   m0_6   s0b_6 a8n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na8nd   a8n    t8    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na9pd   a9p    t9    vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na9pe   m0_6   s0b_6 a9p    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na9ne   m0_6   s0_6  a9n    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na9nd   a9n    t9    vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na11pd  a11p   t11   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na11pe  m0_7   s0_7  a11p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na11ne  m0_7   s0b_7 a11n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na11nd  a11n   t11   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na10pd  a10p   t10   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na10pe  m0_7   s0b_7 a10p   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na10ne  m0_7   s0_7  a10n   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Na10nd  a10n   t10   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* Level 1 (s1)
Nb0pd   b0p    m0_0  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ fan-out 2 from level 0
Nb0pe   m1_0   s1_0  b0p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ enable next to the output, small output junction
Nb0ne   m1_0   s1b_0 b0n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ enable next to the output, small output junction
Nb0nd   b0n    m0_0  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ fan-out 2 from level 0
Nb1pd   b1p    m0_1  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb1pe   m1_0   s1b_0 b1p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb1ne   m1_0   s1_0  b1n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb1nd   b1n    m0_1  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb2pd   b2p    m0_2  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb2pe   m1_1   s1_1  b2p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb2ne   m1_1   s1b_1 b2n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb2nd   b2n    m0_2  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb3pd   b3p    m0_3  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb3pe   m1_1   s1b_1 b3p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb3ne   m1_1   s1_1  b3n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb3nd   b3n    m0_3  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb4pd   b4p    m0_4  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb4pe   m1_2   s1_2  b4p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb4ne   m1_2   s1b_2 b4n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb4nd   b4n    m0_4  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb5pd   b5p    m0_5  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb5pe   m1_2   s1b_2 b5p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb5ne   m1_2   s1_2  b5n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb5nd   b5n    m0_5  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb6pd   b6p    m0_6  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb6pe   m1_3   s1_3  b6p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb6ne   m1_3   s1b_3 b6n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb6nd   b6n    m0_6  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb7pd   b7p    m0_7  vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb7pe   m1_3   s1b_3 b7p    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb7ne   m1_3   s1_3  b7n    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nb7nd   b7n    m0_7  vss    vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}

* Level 2 (s2)
Nc0pd   c0p    m1_0  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ fan-out 2 from level 1
Nc0pe   m2_0   s2_0  c0p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ enable next to the output, small output junction
Nc0ne   m2_0   s2b_0 c0n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ enable next to the output, small output junction
Nc0nd   c0n    m1_0  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ fan-out 2 from level 1
Nc1pd   c1p    m1_1  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc1pe   m2_0   s2b_0 c1p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc1ne   m2_0   s2_0  c1n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc1nd   c1n    m1_1  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc2pd   c2p    m1_2  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc2pe   m2_1   s2_1  c2p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc2ne   m2_1   s2b_1 c2n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc2nd   c2n    m1_2  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc3pd   c3p    m1_3  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc3pe   m2_1   s2b_1 c3p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc3ne   m2_1   s2_1  c3n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nc3nd   c3n    m1_3  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* Level 3 (s3)
Nd0pd   d0p    m2_0  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ drives the output stage
Nd0pe   m3     s3_0  d0p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ enable next to the output, small output junction
Nd0ne   m3     s3b_0 d0n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ enable next to the output, small output junction
Nd0nd   d0n    m2_0  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ drives the output stage
Nd1pd   d1p    m2_1  vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nd1pe   m3     s3b_0 d1p    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nd1ne   m3     s3_0  d1n    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nd1nd   d1n    m2_1  vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}

* Select latches
* A NOR (levels 0 and 2) or NAND (levels 1 and 3) of the pair's inputs opens
* two access devices, one on each side of a keeper pair. The n-type access
* devices write the side that goes low and the p-type ones the side that
* goes high, so they are twice the keeper's fins. Every
* input gets one n-fin and one p-fin of gate, so the taps stay equally
* loaded. A latch off the path of a change may write late or not at all:
* no edge that reaches the output passes its stage then.

* Level 0 select latches
Nl0_0pa ln0_0  t0     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ one fin per input, equal on both inputs
Nl0_0pb le0_0  t1     ln0_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_0na le0_0  t0     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_0nb le0_0  t1     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_0w  s0_0   le0_0  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}    $ twice the keeper, writes the low side
Nl0_0wb s0b_0  le0_0  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_0kp s0b_0  s0_0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ holds both selects alike
Nl0_0kn s0b_0  s0_0   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_0jp s0_0   s0b_0  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_0jn s0_0   s0b_0  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1pa ln0_1  t3     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1pb le0_1  t2     ln0_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1na le0_1  t3     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1nb le0_1  t2     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1w  s0_1   le0_1  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_1wb s0b_1  le0_1  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_1kp s0b_1  s0_1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1kn s0b_1  s0_1   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1jp s0_1   s0b_1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_1jn s0_1   s0b_1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2pa ln0_2  t7     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2pb le0_2  t6     ln0_2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2na le0_2  t7     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2nb le0_2  t6     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2w  s0_2   le0_2  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_2wb s0b_2  le0_2  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_2kp s0b_2  s0_2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2kn s0b_2  s0_2   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2jp s0_2   s0b_2  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_2jn s0_2   s0b_2  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3pa ln0_3  t4     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3pb le0_3  t5     ln0_3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3na le0_3  t4     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3nb le0_3  t5     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3w  s0_3   le0_3  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_3wb s0b_3  le0_3  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_3kp s0b_3  s0_3   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3kn s0b_3  s0_3   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3jp s0_3   s0b_3  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_3jn s0_3   s0b_3  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4pa ln0_4  t15    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4pb le0_4  t14    ln0_4  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4na le0_4  t15    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4nb le0_4  t14    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4w  s0_4   le0_4  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_4wb s0b_4  le0_4  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_4kp s0b_4  s0_4   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4kn s0b_4  s0_4   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4jp s0_4   s0b_4  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_4jn s0_4   s0b_4  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5pa ln0_5  t12    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5pb le0_5  t13    ln0_5  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5na le0_5  t12    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5nb le0_5  t13    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5w  s0_5   le0_5  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_5wb s0b_5  le0_5  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_5kp s0b_5  s0_5   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5kn s0b_5  s0_5   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5jp s0_5   s0b_5  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_5jn s0_5   s0b_5  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6pa ln0_6  t8     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6pb le0_6  t9     ln0_6  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6na le0_6  t8     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6nb le0_6  t9     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6w  s0_6   le0_6  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_6wb s0b_6  le0_6  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_6kp s0b_6  s0_6   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6kn s0b_6  s0_6   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6jp s0_6   s0b_6  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_6jn s0_6   s0b_6  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7pa ln0_7  t11    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7pb le0_7  t10    ln0_7  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7na le0_7  t11    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7nb le0_7  t10    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7w  s0_7   le0_7  s0     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_7wb s0b_7  le0_7  s0b    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl0_7kp s0b_7  s0_7   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7kn s0b_7  s0_7   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7jp s0_7   s0b_7  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl0_7jn s0_7   s0b_7  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* Level 1 select latches
Nl1_0na ln1_0  m0_0   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ one fin per input, equal on both inputs
Nl1_0nb le1_0  m0_1   ln1_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_0pa le1_0  m0_0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_0pb le1_0  m0_1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_0w  s1_0   le1_0  s1     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}    $ twice the keeper, writes the high side
Nl1_0wb s1b_0  le1_0  s1b    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_0kp s1b_0  s1_0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ holds both selects alike
Nl1_0kn s1b_0  s1_0   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_0jp s1_0   s1b_0  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_0jn s1_0   s1b_0  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1na ln1_1  m0_2   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1nb le1_1  m0_3   ln1_1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1pa le1_1  m0_2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1pb le1_1  m0_3   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1w  s1_1   le1_1  s1     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_1wb s1b_1  le1_1  s1b    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_1kp s1b_1  s1_1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1kn s1b_1  s1_1   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1jp s1_1   s1b_1  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_1jn s1_1   s1b_1  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2na ln1_2  m0_4   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2nb le1_2  m0_5   ln1_2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2pa le1_2  m0_4   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2pb le1_2  m0_5   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2w  s1_2   le1_2  s1     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_2wb s1b_2  le1_2  s1b    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_2kp s1b_2  s1_2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2kn s1b_2  s1_2   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2jp s1_2   s1b_2  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_2jn s1_2   s1b_2  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3na ln1_3  m0_6   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3nb le1_3  m0_7   ln1_3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3pa le1_3  m0_6   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3pb le1_3  m0_7   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3w  s1_3   le1_3  s1     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_3wb s1b_3  le1_3  s1b    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl1_3kp s1b_3  s1_3   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3kn s1b_3  s1_3   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3jp s1_3   s1b_3  vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl1_3jn s1_3   s1b_3  vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}

* Level 2 select latches
Nl2_0pa ln2_0  m1_0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ one fin per input, equal on both inputs
Nl2_0pb le2_0  m1_1   ln2_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_0na le2_0  m1_0   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_0nb le2_0  m1_1   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_0w  s2_0   le2_0  s2     vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}    $ twice the keeper, writes the low side
Nl2_0wb s2b_0  le2_0  s2b    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nl2_0kp s2b_0  s2_0   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}    $ holds both selects alike
Nl2_0kn s2b_0  s2_0   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_0jp s2_0   s2b_0  vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_0jn s2_0   s2b_0  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_1pa ln2_1  m1_2   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_1pb le2_1  m1_3   ln2_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_1na le2_1  m1_2   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_1nb le2_1  m1_3   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl2_1w  s2_1   le2_1  s2     vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nl2_1wb s2b_1  le2_1  s2b    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nl2_1kp s2b_1  s2_1   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_1kn s2b_1  s2_1   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_1jp s2_1   s2b_1  vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl2_1jn s2_1   s2b_1  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* Level 3 select latches
Nl3_0na ln3_0  m2_0   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}    $ one fin per input, equal on both inputs
Nl3_0nb le3_0  m2_1   ln3_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl3_0pa le3_0  m2_0   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl3_0pb le3_0  m2_1   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nl3_0w  s3_0   le3_0  s3     vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}    $ twice the keeper, writes the high side
Nl3_0wb s3b_0  le3_0  s3b    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nl3_0kp s3b_0  s3_0   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}    $ holds both selects alike
Nl3_0kn s3b_0  s3_0   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl3_0jp s3_0   s3b_0  vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nl3_0jn s3_0   s3b_0  vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}

* Output stage
* The pull-down is three fins wider than the pull-up, because the falling
* edge came 2 ps late through the clocked inverters at ss. With 23 fins the
* mux, fine line and output buffer together add 0.8 ps to the high time at
* ss and take 0.5 ps off it at tt.
Nqp     m4     m3    vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ fan-out 3 into the output driver
Nqn     m4     m3    vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ fan-out 3 into the output driver
Nop     out    m4    vdd    vdd  pmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ drives the fine line and the retime clock
Non     out    m4    vss    vss  nmos_rvt l=20n nfin=23 asej={23*ajfin} adej={23*ajfin} psej={23*pjfin} pdej={23*pjfin}  $ see above, balances the duty cycle

* Wires
Cw_a0p    a0p    vss {cwire}
Cw_a0n    a0n    vss {cwire}
Cw_a1p    a1p    vss {cwire}
Cw_a1n    a1n    vss {cwire}
Cw_m0_0   m0_0   vss {cwire}
Cw_a3p    a3p    vss {cwire}
Cw_a3n    a3n    vss {cwire}
Cw_a2p    a2p    vss {cwire}
Cw_a2n    a2n    vss {cwire}
Cw_m0_1   m0_1   vss {cwire}
Cw_a7p    a7p    vss {cwire}
Cw_a7n    a7n    vss {cwire}
Cw_a6p    a6p    vss {cwire}
Cw_a6n    a6n    vss {cwire}
Cw_m0_2   m0_2   vss {cwire}
Cw_a4p    a4p    vss {cwire}
Cw_a4n    a4n    vss {cwire}
Cw_a5p    a5p    vss {cwire}
Cw_a5n    a5n    vss {cwire}
Cw_m0_3   m0_3   vss {cwire}
Cw_a15p   a15p   vss {cwire}
Cw_a15n   a15n   vss {cwire}
Cw_a14p   a14p   vss {cwire}
Cw_a14n   a14n   vss {cwire}
Cw_m0_4   m0_4   vss {cwire}
Cw_a12p   a12p   vss {cwire}
Cw_a12n   a12n   vss {cwire}
Cw_a13p   a13p   vss {cwire}
Cw_a13n   a13n   vss {cwire}
Cw_m0_5   m0_5   vss {cwire}
Cw_a8p    a8p    vss {cwire}
Cw_a8n    a8n    vss {cwire}
Cw_a9p    a9p    vss {cwire}
Cw_a9n    a9n    vss {cwire}
Cw_m0_6   m0_6   vss {cwire}
Cw_a11p   a11p   vss {cwire}
Cw_a11n   a11n   vss {cwire}
Cw_a10p   a10p   vss {cwire}
Cw_a10n   a10n   vss {cwire}
Cw_m0_7   m0_7   vss {cwire}
Cw_b0p    b0p    vss {cwire}
Cw_b0n    b0n    vss {cwire}
Cw_b1p    b1p    vss {cwire}
Cw_b1n    b1n    vss {cwire}
Cw_m1_0   m1_0   vss {cwire}
Cw_b2p    b2p    vss {cwire}
Cw_b2n    b2n    vss {cwire}
Cw_b3p    b3p    vss {cwire}
Cw_b3n    b3n    vss {cwire}
Cw_m1_1   m1_1   vss {cwire}
Cw_b4p    b4p    vss {cwire}
Cw_b4n    b4n    vss {cwire}
Cw_b5p    b5p    vss {cwire}
Cw_b5n    b5n    vss {cwire}
Cw_m1_2   m1_2   vss {cwire}
Cw_b6p    b6p    vss {cwire}
Cw_b6n    b6n    vss {cwire}
Cw_b7p    b7p    vss {cwire}
Cw_b7n    b7n    vss {cwire}
Cw_m1_3   m1_3   vss {cwire}
Cw_c0p    c0p    vss {cwire}
Cw_c0n    c0n    vss {cwire}
Cw_c1p    c1p    vss {cwire}
Cw_c1n    c1n    vss {cwire}
Cw_m2_0   m2_0   vss {cwire}
Cw_c2p    c2p    vss {cwire}
Cw_c2n    c2n    vss {cwire}
Cw_c3p    c3p    vss {cwire}
Cw_c3n    c3n    vss {cwire}
Cw_m2_1   m2_1   vss {cwire}
Cw_d0p    d0p    vss {cwire}
Cw_d0n    d0n    vss {cwire}
Cw_d1p    d1p    vss {cwire}
Cw_d1n    d1n    vss {cwire}
Cw_m3     m3     vss {cwire}
Cw_m4     m4     vss {cwire}
Cw_out    out    vss {cwire}
Cw_s0b    s0b    vss {cwire}
Cw_s1b    s1b    vss {cwire}
Cw_s2b    s2b    vss {cwire}
Cw_s3b    s3b    vss {cwire}

Cw_ln0_0    ln0_0    vss {cwire}
Cw_le0_0    le0_0    vss {cwire}
Cw_s0_0     s0_0     vss {cwire}
Cw_s0b_0    s0b_0    vss {cwire}
Cw_ln0_1    ln0_1    vss {cwire}
Cw_le0_1    le0_1    vss {cwire}
Cw_s0_1     s0_1     vss {cwire}
Cw_s0b_1    s0b_1    vss {cwire}
Cw_ln0_2    ln0_2    vss {cwire}
Cw_le0_2    le0_2    vss {cwire}
Cw_s0_2     s0_2     vss {cwire}
Cw_s0b_2    s0b_2    vss {cwire}
Cw_ln0_3    ln0_3    vss {cwire}
Cw_le0_3    le0_3    vss {cwire}
Cw_s0_3     s0_3     vss {cwire}
Cw_s0b_3    s0b_3    vss {cwire}
Cw_ln0_4    ln0_4    vss {cwire}
Cw_le0_4    le0_4    vss {cwire}
Cw_s0_4     s0_4     vss {cwire}
Cw_s0b_4    s0b_4    vss {cwire}
Cw_ln0_5    ln0_5    vss {cwire}
Cw_le0_5    le0_5    vss {cwire}
Cw_s0_5     s0_5     vss {cwire}
Cw_s0b_5    s0b_5    vss {cwire}
Cw_ln0_6    ln0_6    vss {cwire}
Cw_le0_6    le0_6    vss {cwire}
Cw_s0_6     s0_6     vss {cwire}
Cw_s0b_6    s0b_6    vss {cwire}
Cw_ln0_7    ln0_7    vss {cwire}
Cw_le0_7    le0_7    vss {cwire}
Cw_s0_7     s0_7     vss {cwire}
Cw_s0b_7    s0b_7    vss {cwire}
Cw_ln1_0    ln1_0    vss {cwire}
Cw_le1_0    le1_0    vss {cwire}
Cw_s1_0     s1_0     vss {cwire}
Cw_s1b_0    s1b_0    vss {cwire}
Cw_ln1_1    ln1_1    vss {cwire}
Cw_le1_1    le1_1    vss {cwire}
Cw_s1_1     s1_1     vss {cwire}
Cw_s1b_1    s1b_1    vss {cwire}
Cw_ln1_2    ln1_2    vss {cwire}
Cw_le1_2    le1_2    vss {cwire}
Cw_s1_2     s1_2     vss {cwire}
Cw_s1b_2    s1b_2    vss {cwire}
Cw_ln1_3    ln1_3    vss {cwire}
Cw_le1_3    le1_3    vss {cwire}
Cw_s1_3     s1_3     vss {cwire}
Cw_s1b_3    s1b_3    vss {cwire}
Cw_ln2_0    ln2_0    vss {cwire}
Cw_le2_0    le2_0    vss {cwire}
Cw_s2_0     s2_0     vss {cwire}
Cw_s2b_0    s2b_0    vss {cwire}
Cw_ln2_1    ln2_1    vss {cwire}
Cw_le2_1    le2_1    vss {cwire}
Cw_s2_1     s2_1     vss {cwire}
Cw_s2b_1    s2b_1    vss {cwire}
Cw_ln3_0    ln3_0    vss {cwire}
Cw_le3_0    le3_0    vss {cwire}
Cw_s3_0     s3_0     vss {cwire}
Cw_s3b_0    s3b_0    vss {cwire}

.ends ce_tap_mux
