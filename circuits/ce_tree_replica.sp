* =============================================================================
* ce_tree_replica.sp -- fan-out-4 clock tree, two leaf paths
* =============================================================================
* The tree is 1, 4, 16 and 64 two-fin inverters, and the 64 leaves share
* 60 fF. Two paths are built, so that out (the feedback) and leaf (where the
* static phase error is judged) are ordinary leaves of different level-2
* branches. Every sibling is a real inverter whose output carries the leaf load
* of its own subtree as one capacitor. The receiver's pick-off stage is part
* of the feedback leaf's load, so leaf carries an identical pick-off stage and
* both carry the same capacitor in place of the rest of the leaf load.

.subckt ce_tree_replica in out leaf vdd vss

* Leaf load less the pick-off stage's input. cpick is the capacitor that gives
* an ordinary leaf the feedback leaf's delay at the typical corner. It is less
* than the pick-off input's charge over swing, because most of that charge
* moves after the mid-supply crossing. The ordinary leaves then arrive 0.53 ps
* after the built ones at ss_0p665V_125C and 0.40 ps before them at
* ff_0p735V_m40C.
.param cpick      = 0.563f
.param cleaf_rest = {0.9375f*kcap - cpick}

* -----------------------------------------------------------------------------
* Level 1, root
* -----------------------------------------------------------------------------
Nn_root   l1    in    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, drives four units
Np_root   l1    in    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, drives four units
Croot     l1    vss {cwire}

* -----------------------------------------------------------------------------
* Level 2, the two path branches and two siblings of 16 leaves each
* -----------------------------------------------------------------------------
Nn_a2     a2    l1    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, feedback branch
Np_a2     a2    l1    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, feedback branch
Ca2       a2    vss {cwire}

Nn_b2     b2    l1    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, judged branch
Np_b2     b2    l1    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, judged branch
Cb2       b2    vss {cwire}

Nn_c2     c2    l1    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_c2     c2    l1    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cc2       c2    vss {cwire}
Cleaf_c2  c2 vss {15f*kcap}

Nn_d2     d2    l1    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_d2     d2    l1    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cd2       d2    vss {cwire}
Cleaf_d2  d2 vss {15f*kcap}

* -----------------------------------------------------------------------------
* Level 3, feedback path and three siblings of 4 leaves each
* -----------------------------------------------------------------------------
Nn_a3     a3    a2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a3     a3    a2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca3       a3    vss {cwire}

Nn_a3x    a3x   a2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a3x    a3x   a2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca3x      a3x   vss {cwire}
Cleaf_a3x a3x vss {3.75f*kcap}

Nn_a3y    a3y   a2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a3y    a3y   a2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca3y      a3y   vss {cwire}
Cleaf_a3y a3y vss {3.75f*kcap}

Nn_a3z    a3z   a2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a3z    a3z   a2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca3z      a3z   vss {cwire}
Cleaf_a3z a3z vss {3.75f*kcap}

* -----------------------------------------------------------------------------
* Level 4, feedback leaf and three siblings
* -----------------------------------------------------------------------------
Nn_a4     out   a3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, an ordinary leaf
Np_a4     out   a3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, an ordinary leaf
Ca4       out   vss {cwire}
Cleaf_a4  out vss {cleaf_rest}

Nn_a4x    a4x   a3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a4x    a4x   a3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca4x      a4x   vss {cwire}
Cleaf_a4x a4x vss {0.9375f*kcap}

Nn_a4y    a4y   a3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a4y    a4y   a3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca4y      a4y   vss {cwire}
Cleaf_a4y a4y vss {0.9375f*kcap}

Nn_a4z    a4z   a3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_a4z    a4z   a3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Ca4z      a4z   vss {cwire}
Cleaf_a4z a4z vss {0.9375f*kcap}

* -----------------------------------------------------------------------------
* Level 3, judged path and three siblings of 4 leaves each
* -----------------------------------------------------------------------------
Nn_b3     b3    b2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b3     b3    b2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb3       b3    vss {cwire}

Nn_b3x    b3x   b2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b3x    b3x   b2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb3x      b3x   vss {cwire}
Cleaf_b3x b3x vss {3.75f*kcap}

Nn_b3y    b3y   b2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b3y    b3y   b2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb3y      b3y   vss {cwire}
Cleaf_b3y b3y vss {3.75f*kcap}

Nn_b3z    b3z   b2    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b3z    b3z   b2    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb3z      b3z   vss {cwire}
Cleaf_b3z b3z vss {3.75f*kcap}

* -----------------------------------------------------------------------------
* Level 4, judged leaf and three siblings
* -----------------------------------------------------------------------------
Nn_b4     leaf  b3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, an ordinary leaf
Np_b4     leaf  b3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit, an ordinary leaf
Cb4       leaf  vss {cwire}
Cleaf_b4  leaf vss {cleaf_rest}

Nn_b4x    b4x   b3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b4x    b4x   b3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb4x      b4x   vss {cwire}
Cleaf_b4x b4x vss {0.9375f*kcap}

Nn_b4y    b4y   b3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b4y    b4y   b3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb4y      b4y   vss {cwire}
Cleaf_b4y b4y vss {0.9375f*kcap}

Nn_b4z    b4z   b3    vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Np_b4z    b4z   b3    vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ tree unit
Cb4z      b4z   vss {cwire}
Cleaf_b4z b4z vss {0.9375f*kcap}

* -----------------------------------------------------------------------------
* Pick-off stage on the judged leaf, as in the receiver
* -----------------------------------------------------------------------------
Nn_pick   pick  leaf  vss vss nmos_rvt l=20n nfin=11 asej={11*ajfin} adej={11*ajfin} psej={11*pjfin} pdej={11*pjfin}  $ same as the receiver's pick-off stage
Np_pick   pick  leaf  vdd vdd pmos_rvt l=20n nfin=5  asej={5*ajfin}  adej={5*ajfin}  psej={5*pjfin}  pdej={5*pjfin}   $ same as the receiver's pick-off stage
Cpick     pick  vss {cwire}
Nn_dum    vss   pick  vss vss nmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ the receiver's drive stage as a gate load
Np_dum    vdd   pick  vdd vdd pmos_rvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}  $ the receiver's drive stage as a gate load

.ends ce_tree_replica
