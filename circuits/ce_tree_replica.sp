* =============================================================================
* ce_tree_replica.sp -- fan-out-4 clock tree, one leaf path
* =============================================================================
* The tree is 1, 4, 16 and 64 inverters, and the 64 leaves share 60 fF. Only
* the path to out is built. Each sibling is a real inverter whose output
* carries the leaf load of its own subtree as one capacitor, so every path
* stage sees the input load and power of the full tree. The feedback branch
* is tapered (level 3 two units, leaf three units) because its leaf also
* drives the receiver, whose mismatch grows with the input edge time. The
* ordinary leaves therefore lag out by a few picoseconds.

.subckt ce_tree_replica in out vdd vss

* -----------------------------------------------------------------------------
* Level 1, root
* -----------------------------------------------------------------------------
Nn_root   l1  in  vss vss nmos_rvt l=20n nfin=2  $ tree unit, drives four units
Np_root   l1  in  vdd vdd pmos_rvt l=20n nfin=2  $ equal fins, rise and fall matched
Cl1       l1  vss {cwire}

* -----------------------------------------------------------------------------
* Level 2, path and three siblings of 16 leaves each
* -----------------------------------------------------------------------------
Nn_l2     l2  l1  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_l2     l2  l1  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cl2       l2  vss {cwire}

Nn_s2a    s2a l1  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s2a    s2a l1  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs2a      s2a vss {cwire}
Cleaf_s2a s2a vss {15f*kcap}

Nn_s2b    s2b l1  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s2b    s2b l1  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs2b      s2b vss {cwire}
Cleaf_s2b s2b vss {15f*kcap}

Nn_s2c    s2c l1  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s2c    s2c l1  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs2c      s2c vss {cwire}
Cleaf_s2c s2c vss {15f*kcap}

* -----------------------------------------------------------------------------
* Level 3, path and three siblings of 4 leaves each
* -----------------------------------------------------------------------------
Nn_l3     l3  l2  vss vss nmos_rvt l=20n nfin=4  $ two units, drives the wide feedback leaf
Np_l3     l3  l2  vdd vdd pmos_rvt l=20n nfin=4  $ equal fins keep the leaf duty
Cl3       l3  vss {cwire}

Nn_s3a    s3a l2  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s3a    s3a l2  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs3a      s3a vss {cwire}
Cleaf_s3a s3a vss {3.75f*kcap}

Nn_s3b    s3b l2  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s3b    s3b l2  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs3b      s3b vss {cwire}
Cleaf_s3b s3b vss {3.75f*kcap}

Nn_s3c    s3c l2  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s3c    s3c l2  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs3c      s3c vss {cwire}
Cleaf_s3c s3c vss {3.75f*kcap}

* -----------------------------------------------------------------------------
* Level 4, leaves
* -----------------------------------------------------------------------------
Nn_leaf   out l3  vss vss nmos_rvt l=20n nfin=6  $ feedback leaf, also drives the receiver
Np_leaf   out l3  vdd vdd pmos_rvt l=20n nfin=6  $ a fast edge keeps receiver mismatch small
Cout      out vss {cwire}
Cleaf_out out vss {0.9375f*kcap}

Nn_s4a    s4a l3  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s4a    s4a l3  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs4a      s4a vss {cwire}
Cleaf_s4a s4a vss {0.9375f*kcap}

Nn_s4b    s4b l3  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s4b    s4b l3  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs4b      s4b vss {cwire}
Cleaf_s4b s4b vss {0.9375f*kcap}

Nn_s4c    s4c l3  vss vss nmos_rvt l=20n nfin=2  $ tree unit
Np_s4c    s4c l3  vdd vdd pmos_rvt l=20n nfin=2  $ tree unit
Cs4c      s4c vss {cwire}
Cleaf_s4c s4c vss {0.9375f*kcap}

.ends ce_tree_replica
