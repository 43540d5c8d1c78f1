* =============================================================================
* ce_tap_mux.sp -- 16:1 Gray-coded tap selector
* =============================================================================
* Every level of the transmission-gate tree is switched by one Gray bit, and
* the taps are placed so that a one-bit change only swaps the old tap for the
* new one. Codes must change while both of those taps are low. The tree runs
* on inverted taps and the output driver restores the polarity.

.subckt ce_tap_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 out vdd vss

* Select complements
Nsp0    s0b    s0   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsn0    s0b    s0   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsp1    s1b    s1   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsn1    s1b    s1   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsp2    s2b    s2   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsn2    s2b    s2   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsp3    s3b    s3   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select
Nsn3    s3b    s3   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static select

* Tap buffers
* Every tap sees one inverter whatever the select, so the line's steps do not
* depend on which pass gates are on.
Nip0    x0     t0   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin0    x0     t0   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip1    x1     t1   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin1    x1     t1   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip2    x2     t2   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin2    x2     t2   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip3    x3     t3   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin3    x3     t3   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip4    x4     t4   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin4    x4     t4   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip5    x5     t5   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin5    x5     t5   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip6    x6     t6   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin6    x6     t6   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip7    x7     t7   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin7    x7     t7   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip8    x8     t8   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin8    x8     t8   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip9    x9     t9   vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin9    x9     t9   vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip10   x10    t10  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin10   x10    t10  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip11   x11    t11  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin11   x11    t11  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip12   x12    t12  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin12   x12    t12  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip13   x13    t13  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin13   x13    t13  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip14   x14    t14  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin14   x14    t14  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nip15   x15    t15  vdd   vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap
Nin15   x15    t15  vss   vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ smallest load on the tap

* Level 0 (s0): tap pairs one Gray step apart
Nl00a0  x0     s0b  l0_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl00b0  x0     s0   l0_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl00a1  x1     s0   l0_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl00b1  x1     s0b  l0_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl01a0  x3     s0b  l0_1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl01b0  x3     s0   l0_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl01a1  x2     s0   l0_1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl01b1  x2     s0b  l0_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl02a0  x7     s0b  l0_2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl02b0  x7     s0   l0_2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl02a1  x6     s0   l0_2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl02b1  x6     s0b  l0_2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl03a0  x4     s0b  l0_3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl03b0  x4     s0   l0_3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl03a1  x5     s0   l0_3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl03b1  x5     s0b  l0_3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl04a0  x15    s0b  l0_4  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl04b0  x15    s0   l0_4  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl04a1  x14    s0   l0_4  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl04b1  x14    s0b  l0_4  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl05a0  x12    s0b  l0_5  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl05b0  x12    s0   l0_5  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl05a1  x13    s0   l0_5  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl05b1  x13    s0b  l0_5  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl06a0  x8     s0b  l0_6  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl06b0  x8     s0   l0_6  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl06a1  x9     s0   l0_6  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl06b1  x9     s0b  l0_6  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl07a0  x11    s0b  l0_7  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl07b0  x11    s0   l0_7  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl07a1  x10    s0   l0_7  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer
Nl07b1  x10    s0b  l0_7  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, light load on the tap buffer

* Level 1 (s1)
Nl10a0  l0_0   s1b  l1_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl10b0  l0_0   s1   l1_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl10a1  l0_1   s1   l1_0  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl10b1  l0_1   s1b  l1_0  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl11a0  l0_2   s1b  l1_1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl11b0  l0_2   s1   l1_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl11a1  l0_3   s1   l1_1  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl11b1  l0_3   s1b  l1_1  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl12a0  l0_4   s1b  l1_2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl12b0  l0_4   s1   l1_2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl12a1  l0_5   s1   l1_2  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl12b1  l0_5   s1b  l1_2  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl13a0  l0_6   s1b  l1_3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl13b0  l0_6   s1   l1_3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl13a1  l0_7   s1   l1_3  vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0
Nl13b1  l0_7   s1b  l1_3  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ one fin, same as level 0

* Restore after two gates
Nrp0    xl1_0  l1_0 vdd   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrn0    xl1_0  l1_0 vss   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrp1    xl1_1  l1_1 vdd   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrn1    xl1_1  l1_1 vss   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrp2    xl1_2  l1_2 vdd   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrn2    xl1_2  l1_2 vss   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrp3    xl1_3  l1_3 vdd   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions
Nrn3    xl1_3  l1_3 vss   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the level-2 gates and junctions

* Level 2 (s2)
Nl20a0  xl1_0  s2b  l2_0  vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl20b0  xl1_0  s2   l2_0  vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl20a1  xl1_1  s2   l2_0  vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl20b1  xl1_1  s2b  l2_0  vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl21a0  xl1_2  s2b  l2_1  vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl21b0  xl1_2  s2   l2_1  vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl21a1  xl1_3  s2   l2_1  vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl21b1  xl1_3  s2b  l2_1  vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver

* Level 3 (s3)
Nl3a0   l2_0   s3b  l3    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl3b0   l2_0   s3   l3    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl3a1   l2_1   s3   l3    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver
Nl3b1   l2_1   s3b  l3    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ two fins toward the output driver

* Output driver
Nqp     l4     l3   vdd   vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ fan-out 3 into the output stage
Nqn     l4     l3   vss   vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ fan-out 3 into the output stage
Nop     out    l4   vdd   vdd  pmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ drives the fine line and the retime clock
Non     out    l4   vss   vss  nmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ drives the fine line and the retime clock

* Wires
Cs0b    s0b    vss {cwire}
Cs1b    s1b    vss {cwire}
Cs2b    s2b    vss {cwire}
Cs3b    s3b    vss {cwire}
Cl00    l0_0   vss {cwire}
Cl01    l0_1   vss {cwire}
Cl02    l0_2   vss {cwire}
Cl03    l0_3   vss {cwire}
Cl04    l0_4   vss {cwire}
Cl05    l0_5   vss {cwire}
Cl06    l0_6   vss {cwire}
Cl07    l0_7   vss {cwire}
Cl10    l1_0   vss {cwire}
Cl11    l1_1   vss {cwire}
Cl12    l1_2   vss {cwire}
Cl13    l1_3   vss {cwire}
Cxl10   xl1_0  vss {cwire}
Cxl11   xl1_1  vss {cwire}
Cxl12   xl1_2  vss {cwire}
Cxl13   xl1_3  vss {cwire}
Cl20    l2_0   vss {cwire}
Cl21    l2_1   vss {cwire}
Cl3     l3     vss {cwire}
Cl4     l4     vss {cwire}
Cx0     x0     vss {cwire}
Cx1     x1     vss {cwire}
Cx2     x2     vss {cwire}
Cx3     x3     vss {cwire}
Cx4     x4     vss {cwire}
Cx5     x5     vss {cwire}
Cx6     x6     vss {cwire}
Cx7     x7     vss {cwire}
Cx8     x8     vss {cwire}
Cx9     x9     vss {cwire}
Cx10    x10    vss {cwire}
Cx11    x11    vss {cwire}
Cx12    x12    vss {cwire}
Cx13    x13    vss {cwire}
Cx14    x14    vss {cwire}
Cx15    x15    vss {cwire}
Cout    out    vss {cwire}

.ends ce_tap_mux
