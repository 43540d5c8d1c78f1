* =============================================================================
* ce_fine_line.sp -- inverter pair with binary-weighted unit loads
* =============================================================================
* Each fine code adds the load of about one coarse node, split into two half
* units, one on each inverter output, so that a fine step delays the rising
* and the falling edge alike. A half unit's gate load sits behind its
* transmission gate, whose source junctions stand in for the coarse node's
* drains. Its band capacitors hang on the line node itself, each behind one
* n-type switch that is on only while both the unit's bit and the band bit
* are set. Behind the transmission gate they were seen more on the slow
* edges of the high codes than on the fast ones, and the steps grew with the
* code.
*
* The gate device that carries the rising output edge is one fin wider than
* its partner: the n device on node, which falls, and the p device on out,
* which rises. The narrow partner keeps the fixed junction load on both
* nodes, and so the longest path at the slow corner, down.
*
* A unit that is switched off floats behind its gate: decks start from uic.

.subckt ce_fine_line in out f0 f1 f2 f3 b0 b1 vdd vss

* First inverter
Npa     node  in    vdd   vdd  pmos_rvt l=20n nfin=38 asej={38*ajfin} adej={38*ajfin} psej={38*pjfin} pdej={38*pjfin}     $ input load as the tap mux expects
Nna     node  in    vss   vss  nmos_rvt l=20n nfin=38 asej={38*ajfin} adej={38*ajfin} psej={38*pjfin} pdej={38*pjfin}     $ equal fins, rise and fall matched
Cnode   node  vss   {cwire}

* Second inverter
Npb     out   node  vdd   vdd  pmos_rvt l=20n nfin=38 asej={38*ajfin} adej={38*ajfin} psej={38*pjfin} pdej={38*pjfin}     $ as the first, so both nodes see one drive
Nnb     out   node  vss   vss  nmos_rvt l=20n nfin=38 asej={38*ajfin} adej={38*ajfin} psej={38*pjfin} pdej={38*pjfin}     $ equal fins, rise and fall matched
Cout    out   vss   {cwire}

* Code buffers
* The unit gates couple every output edge into their controls, so each bit
* has its own buffers, scaled with its unit count, to keep the gates stiff.
Nbp0    f0b   f0    vdd   vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's units
Nbn0    f0b   f0    vss   vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's units
Npp0    f0p   f0b   vdd   vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's units
Npn0    f0p   f0b   vss   vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's units
Nbp1    f1b   f1    vdd   vdd  pmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's units
Nbn1    f1b   f1    vss   vss  nmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's units
Npp1    f1p   f1b   vdd   vdd  pmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's units
Npn1    f1p   f1b   vss   vss  nmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's units
Nbp2    f2b   f2    vdd   vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's units
Nbn2    f2b   f2    vss   vss  nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's units
Npp2    f2p   f2b   vdd   vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's units
Npn2    f2p   f2b   vss   vss  nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's units
Nbp3    f3b   f3    vdd   vdd  pmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's units
Nbn3    f3b   f3    vss   vss  nmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's units
Npp3    f3p   f3b   vdd   vdd  pmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's units
Npn3    f3p   f3b   vss   vss  nmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's units
Cf0b    f0b   vss   {cwire}
Cf0p    f0p   vss   {cwire}
Cf1b    f1b   vss   {cwire}
Cf1p    f1p   vss   {cwire}
Cf2b    f2b   vss   {cwire}
Cf2p    f2p   vss   {cwire}
Cf3b    f3b   vss   {cwire}
Cf3p    f3p   vss   {cwire}

* Band switch controls
* The NAND of a bit and a band bit, buffered with one fin per switch fin of
* a node, so that the switch gates stay stiff against the output edges.
Nxa0p1  na0   f0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa0p2  na0   b0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa0n1  na0   f0    ma0   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa0n2  ma0   b0    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nga0p   ga0   na0   vdd   vdd  pmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}         $ scaled with the bit's switches
Nga0n   ga0   na0   vss   vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}         $ scaled with the bit's switches
Nxb0p1  nb0   f0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb0p2  nb0   b1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb0n1  nb0   f0    mb0   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb0n2  mb0   b1    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngb0p   gb0   nb0   vdd   vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's switches
Ngb0n   gb0   nb0   vss   vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ scaled with the bit's switches
Nxa1p1  na1   f1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa1p2  na1   b0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa1n1  na1   f1    ma1   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa1n2  ma1   b0    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nga1p   ga1   na1   vdd   vdd  pmos_rvt l=20n nfin=6  asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}         $ scaled with the bit's switches
Nga1n   ga1   na1   vss   vss  nmos_rvt l=20n nfin=6  asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}         $ scaled with the bit's switches
Nxb1p1  nb1   f1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb1p2  nb1   b1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb1n1  nb1   f1    mb1   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb1n2  mb1   b1    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngb1p   gb1   nb1   vdd   vdd  pmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's switches
Ngb1n   gb1   nb1   vss   vss  nmos_rvt l=20n nfin=8  asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}         $ scaled with the bit's switches
Nxa2p1  na2   f2    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa2p2  na2   b0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa2n1  na2   f2    ma2   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa2n2  ma2   b0    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nga2p   ga2   na2   vdd   vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}     $ scaled with the bit's switches
Nga2n   ga2   na2   vss   vss  nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}     $ scaled with the bit's switches
Nxb2p1  nb2   f2    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb2p2  nb2   b1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb2n1  nb2   f2    mb2   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb2n2  mb2   b1    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngb2p   gb2   nb2   vdd   vdd  pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's switches
Ngb2n   gb2   nb2   vss   vss  nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}     $ scaled with the bit's switches
Nxa3p1  na3   f3    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa3p2  na3   b0    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa3n1  na3   f3    ma3   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxa3n2  ma3   b0    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nga3p   ga3   na3   vdd   vdd  pmos_rvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}     $ scaled with the bit's switches
Nga3n   ga3   na3   vss   vss  nmos_rvt l=20n nfin=24 asej={24*ajfin} adej={24*ajfin} psej={24*pjfin} pdej={24*pjfin}     $ scaled with the bit's switches
Nxb3p1  nb3   f3    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb3p2  nb3   b1    vdd   vdd  pmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb3n1  nb3   f3    mb3   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxb3n2  mb3   b1    vss   vss  nmos_rvt l=20n nfin=2  asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ngb3p   gb3   nb3   vdd   vdd  pmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's switches
Ngb3n   gb3   nb3   vss   vss  nmos_rvt l=20n nfin=32 asej={32*ajfin} adej={32*ajfin} psej={32*pjfin} pdej={32*pjfin}     $ scaled with the bit's switches
Cna0    na0   vss   {cwire}
Cma0    ma0   vss   {cwire}
Cga0    ga0   vss   {cwire}
Cnb0    nb0   vss   {cwire}
Cmb0    mb0   vss   {cwire}
Cgb0    gb0   vss   {cwire}
Cna1    na1   vss   {cwire}
Cma1    ma1   vss   {cwire}
Cga1    ga1   vss   {cwire}
Cnb1    nb1   vss   {cwire}
Cmb1    mb1   vss   {cwire}
Cgb1    gb1   vss   {cwire}
Cna2    na2   vss   {cwire}
Cma2    ma2   vss   {cwire}
Cga2    ga2   vss   {cwire}
Cnb2    nb2   vss   {cwire}
Cmb2    mb2   vss   {cwire}
Cgb2    gb2   vss   {cwire}
Cna3    na3   vss   {cwire}
Cma3    ma3   vss   {cwire}
Cga3    ga3   vss   {cwire}
Cnb3    nb3   vss   {cwire}
Cmb3    mb3   vss   {cwire}
Cgb3    gb3   vss   {cwire}

* Bit 0, 1 unit on each node
Nsun00  node  f0p   un00  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}         $ wide side, keeps the unit load seen on fast edges
Ntun00  node  f0b   un00  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ narrow side, less junction on the node
Ngpun00 vdd   un00  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}         $ half a coarse node's gate fins and one more, for k_f
Ngnun00 vss   un00  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}         $ half a coarse node's gate fins and one more, for k_f
Njun00  un00  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}         $ junction only, trims k_f
Naun00  node  ga0   un00a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}         $ wide for its capacitor, hides little of it
Nbun00  node  gb0   un00b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ wide for its capacitor, hides little of it
Caun00  un00a vss   {0.6f*kcap}                                                                                           $ less than half of Cma, whose narrower switch hides more
Cbun00  un00b vss   {0.65f*kcap}                                                                                          $ less than half of Cmb, whose narrower switch hides more
Cwun00  un00  vss   {cwire}
Cwun00a un00a vss   {cwire}
Cwun00b un00b vss   {cwire}
Nsuo00  out   f0p   uo00  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}         $ narrow side, less junction on the node
Ntuo00  out   f0b   uo00  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}         $ wide side, keeps the unit load seen on fast edges
Ngpuo00 vdd   uo00  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo00 vss   uo00  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo00  uo00  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo00  out   ga0   uo00a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo00  out   gb0   uo00b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo00  uo00a vss   {0.6f*kcap}
Cbuo00  uo00b vss   {0.65f*kcap}
Cwuo00  uo00  vss   {cwire}
Cwuo00a uo00a vss   {cwire}
Cwuo00b uo00b vss   {cwire}

* Bit 1, 2 units on each node
Nsun01  node  f1p   un01  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun01  node  f1b   un01  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun01 vdd   un01  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun01 vss   un01  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun01  un01  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun01  node  ga1   un01a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun01  node  gb1   un01b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun01  un01a vss   {0.6f*kcap}
Cbun01  un01b vss   {0.65f*kcap}
Cwun01  un01  vss   {cwire}
Cwun01a un01a vss   {cwire}
Cwun01b un01b vss   {cwire}
Nsuo01  out   f1p   uo01  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo01  out   f1b   uo01  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo01 vdd   uo01  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo01 vss   uo01  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo01  uo01  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo01  out   ga1   uo01a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo01  out   gb1   uo01b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo01  uo01a vss   {0.6f*kcap}
Cbuo01  uo01b vss   {0.65f*kcap}
Cwuo01  uo01  vss   {cwire}
Cwuo01a uo01a vss   {cwire}
Cwuo01b uo01b vss   {cwire}
Nsun02  node  f1p   un02  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun02  node  f1b   un02  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun02 vdd   un02  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun02 vss   un02  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun02  un02  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun02  node  ga1   un02a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun02  node  gb1   un02b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun02  un02a vss   {0.6f*kcap}
Cbun02  un02b vss   {0.65f*kcap}
Cwun02  un02  vss   {cwire}
Cwun02a un02a vss   {cwire}
Cwun02b un02b vss   {cwire}
Nsuo02  out   f1p   uo02  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo02  out   f1b   uo02  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo02 vdd   uo02  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo02 vss   uo02  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo02  uo02  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo02  out   ga1   uo02a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo02  out   gb1   uo02b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo02  uo02a vss   {0.6f*kcap}
Cbuo02  uo02b vss   {0.65f*kcap}
Cwuo02  uo02  vss   {cwire}
Cwuo02a uo02a vss   {cwire}
Cwuo02b uo02b vss   {cwire}

* Bit 2, 4 units on each node
Nsun03  node  f2p   un03  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun03  node  f2b   un03  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun03 vdd   un03  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun03 vss   un03  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun03  un03  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun03  node  ga2   un03a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun03  node  gb2   un03b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun03  un03a vss   {0.6f*kcap}
Cbun03  un03b vss   {0.65f*kcap}
Cwun03  un03  vss   {cwire}
Cwun03a un03a vss   {cwire}
Cwun03b un03b vss   {cwire}
Nsuo03  out   f2p   uo03  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo03  out   f2b   uo03  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo03 vdd   uo03  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo03 vss   uo03  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo03  uo03  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo03  out   ga2   uo03a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo03  out   gb2   uo03b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo03  uo03a vss   {0.6f*kcap}
Cbuo03  uo03b vss   {0.65f*kcap}
Cwuo03  uo03  vss   {cwire}
Cwuo03a uo03a vss   {cwire}
Cwuo03b uo03b vss   {cwire}
Nsun04  node  f2p   un04  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun04  node  f2b   un04  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun04 vdd   un04  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun04 vss   un04  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun04  un04  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun04  node  ga2   un04a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun04  node  gb2   un04b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun04  un04a vss   {0.6f*kcap}
Cbun04  un04b vss   {0.65f*kcap}
Cwun04  un04  vss   {cwire}
Cwun04a un04a vss   {cwire}
Cwun04b un04b vss   {cwire}
Nsuo04  out   f2p   uo04  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo04  out   f2b   uo04  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo04 vdd   uo04  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo04 vss   uo04  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo04  uo04  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo04  out   ga2   uo04a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo04  out   gb2   uo04b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo04  uo04a vss   {0.6f*kcap}
Cbuo04  uo04b vss   {0.65f*kcap}
Cwuo04  uo04  vss   {cwire}
Cwuo04a uo04a vss   {cwire}
Cwuo04b uo04b vss   {cwire}
Nsun05  node  f2p   un05  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun05  node  f2b   un05  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun05 vdd   un05  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun05 vss   un05  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun05  un05  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun05  node  ga2   un05a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun05  node  gb2   un05b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun05  un05a vss   {0.6f*kcap}
Cbun05  un05b vss   {0.65f*kcap}
Cwun05  un05  vss   {cwire}
Cwun05a un05a vss   {cwire}
Cwun05b un05b vss   {cwire}
Nsuo05  out   f2p   uo05  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo05  out   f2b   uo05  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo05 vdd   uo05  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo05 vss   uo05  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo05  uo05  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo05  out   ga2   uo05a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo05  out   gb2   uo05b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo05  uo05a vss   {0.6f*kcap}
Cbuo05  uo05b vss   {0.65f*kcap}
Cwuo05  uo05  vss   {cwire}
Cwuo05a uo05a vss   {cwire}
Cwuo05b uo05b vss   {cwire}
Nsun06  node  f2p   un06  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun06  node  f2b   un06  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun06 vdd   un06  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun06 vss   un06  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun06  un06  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun06  node  ga2   un06a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun06  node  gb2   un06b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun06  un06a vss   {0.6f*kcap}
Cbun06  un06b vss   {0.65f*kcap}
Cwun06  un06  vss   {cwire}
Cwun06a un06a vss   {cwire}
Cwun06b un06b vss   {cwire}
Nsuo06  out   f2p   uo06  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo06  out   f2b   uo06  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo06 vdd   uo06  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo06 vss   uo06  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo06  uo06  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo06  out   ga2   uo06a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo06  out   gb2   uo06b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo06  uo06a vss   {0.6f*kcap}
Cbuo06  uo06b vss   {0.65f*kcap}
Cwuo06  uo06  vss   {cwire}
Cwuo06a uo06a vss   {cwire}
Cwuo06b uo06b vss   {cwire}

* Bit 3, 8 units on each node
Nsun07  node  f3p   un07  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun07  node  f3b   un07  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun07 vdd   un07  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun07 vss   un07  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun07  un07  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun07  node  ga3   un07a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun07  node  gb3   un07b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun07  un07a vss   {0.6f*kcap}
Cbun07  un07b vss   {0.65f*kcap}
Cwun07  un07  vss   {cwire}
Cwun07a un07a vss   {cwire}
Cwun07b un07b vss   {cwire}
Nsuo07  out   f3p   uo07  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo07  out   f3b   uo07  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo07 vdd   uo07  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo07 vss   uo07  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo07  uo07  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo07  out   ga3   uo07a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo07  out   gb3   uo07b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo07  uo07a vss   {0.6f*kcap}
Cbuo07  uo07b vss   {0.65f*kcap}
Cwuo07  uo07  vss   {cwire}
Cwuo07a uo07a vss   {cwire}
Cwuo07b uo07b vss   {cwire}
Nsun08  node  f3p   un08  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun08  node  f3b   un08  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun08 vdd   un08  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun08 vss   un08  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun08  un08  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun08  node  ga3   un08a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun08  node  gb3   un08b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun08  un08a vss   {0.6f*kcap}
Cbun08  un08b vss   {0.65f*kcap}
Cwun08  un08  vss   {cwire}
Cwun08a un08a vss   {cwire}
Cwun08b un08b vss   {cwire}
Nsuo08  out   f3p   uo08  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo08  out   f3b   uo08  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo08 vdd   uo08  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo08 vss   uo08  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo08  uo08  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo08  out   ga3   uo08a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo08  out   gb3   uo08b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo08  uo08a vss   {0.6f*kcap}
Cbuo08  uo08b vss   {0.65f*kcap}
Cwuo08  uo08  vss   {cwire}
Cwuo08a uo08a vss   {cwire}
Cwuo08b uo08b vss   {cwire}
Nsun09  node  f3p   un09  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun09  node  f3b   un09  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun09 vdd   un09  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun09 vss   un09  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun09  un09  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun09  node  ga3   un09a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun09  node  gb3   un09b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun09  un09a vss   {0.6f*kcap}
Cbun09  un09b vss   {0.65f*kcap}
Cwun09  un09  vss   {cwire}
Cwun09a un09a vss   {cwire}
Cwun09b un09b vss   {cwire}
Nsuo09  out   f3p   uo09  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo09  out   f3b   uo09  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo09 vdd   uo09  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo09 vss   uo09  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo09  uo09  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo09  out   ga3   uo09a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo09  out   gb3   uo09b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo09  uo09a vss   {0.6f*kcap}
Cbuo09  uo09b vss   {0.65f*kcap}
Cwuo09  uo09  vss   {cwire}
Cwuo09a uo09a vss   {cwire}
Cwuo09b uo09b vss   {cwire}
Nsun10  node  f3p   un10  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun10  node  f3b   un10  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun10 vdd   un10  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun10 vss   un10  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun10  un10  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun10  node  ga3   un10a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun10  node  gb3   un10b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun10  un10a vss   {0.6f*kcap}
Cbun10  un10b vss   {0.65f*kcap}
Cwun10  un10  vss   {cwire}
Cwun10a un10a vss   {cwire}
Cwun10b un10b vss   {cwire}
Nsuo10  out   f3p   uo10  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo10  out   f3b   uo10  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo10 vdd   uo10  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo10 vss   uo10  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo10  uo10  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo10  out   ga3   uo10a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo10  out   gb3   uo10b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo10  uo10a vss   {0.6f*kcap}
Cbuo10  uo10b vss   {0.65f*kcap}
Cwuo10  uo10  vss   {cwire}
Cwuo10a uo10a vss   {cwire}
Cwuo10b uo10b vss   {cwire}
Nsun11  node  f3p   un11  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun11  node  f3b   un11  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun11 vdd   un11  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun11 vss   un11  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun11  un11  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun11  node  ga3   un11a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun11  node  gb3   un11b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun11  un11a vss   {0.6f*kcap}
Cbun11  un11b vss   {0.65f*kcap}
Cwun11  un11  vss   {cwire}
Cwun11a un11a vss   {cwire}
Cwun11b un11b vss   {cwire}
Nsuo11  out   f3p   uo11  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo11  out   f3b   uo11  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo11 vdd   uo11  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo11 vss   uo11  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo11  uo11  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo11  out   ga3   uo11a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo11  out   gb3   uo11b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo11  uo11a vss   {0.6f*kcap}
Cbuo11  uo11b vss   {0.65f*kcap}
Cwuo11  uo11  vss   {cwire}
Cwuo11a uo11a vss   {cwire}
Cwuo11b uo11b vss   {cwire}
Nsun12  node  f3p   un12  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun12  node  f3b   un12  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun12 vdd   un12  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun12 vss   un12  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun12  un12  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun12  node  ga3   un12a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun12  node  gb3   un12b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun12  un12a vss   {0.6f*kcap}
Cbun12  un12b vss   {0.65f*kcap}
Cwun12  un12  vss   {cwire}
Cwun12a un12a vss   {cwire}
Cwun12b un12b vss   {cwire}
Nsuo12  out   f3p   uo12  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo12  out   f3b   uo12  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo12 vdd   uo12  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo12 vss   uo12  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo12  uo12  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo12  out   ga3   uo12a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo12  out   gb3   uo12b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo12  uo12a vss   {0.6f*kcap}
Cbuo12  uo12b vss   {0.65f*kcap}
Cwuo12  uo12  vss   {cwire}
Cwuo12a uo12a vss   {cwire}
Cwuo12b uo12b vss   {cwire}
Nsun13  node  f3p   un13  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun13  node  f3b   un13  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun13 vdd   un13  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun13 vss   un13  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun13  un13  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun13  node  ga3   un13a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun13  node  gb3   un13b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun13  un13a vss   {0.6f*kcap}
Cbun13  un13b vss   {0.65f*kcap}
Cwun13  un13  vss   {cwire}
Cwun13a un13a vss   {cwire}
Cwun13b un13b vss   {cwire}
Nsuo13  out   f3p   uo13  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo13  out   f3b   uo13  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo13 vdd   uo13  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo13 vss   uo13  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo13  uo13  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo13  out   ga3   uo13a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo13  out   gb3   uo13b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo13  uo13a vss   {0.6f*kcap}
Cbuo13  uo13b vss   {0.65f*kcap}
Cwuo13  uo13  vss   {cwire}
Cwuo13a uo13a vss   {cwire}
Cwuo13b uo13b vss   {cwire}
Nsun14  node  f3p   un14  vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ntun14  node  f3b   un14  vdd  pmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ngpun14 vdd   un14  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnun14 vss   un14  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njun14  un14  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Naun14  node  ga3   un14a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbun14  node  gb3   un14b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Caun14  un14a vss   {0.6f*kcap}
Cbun14  un14b vss   {0.65f*kcap}
Cwun14  un14  vss   {cwire}
Cwun14a un14a vss   {cwire}
Cwun14b un14b vss   {cwire}
Nsuo14  out   f3p   uo14  vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Ntuo14  out   f3b   uo14  vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngpuo14 vdd   uo14  vdd   vdd  pmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Ngnuo14 vss   uo14  vss   vss  nmos_rvt l=20n nfin=5  asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}
Njuo14  uo14  vss   vss   vss  nmos_rvt l=20n nfin=1  asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nauo14  out   ga3   uo14a vss  nmos_rvt l=20n nfin=3  asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Nbuo14  out   gb3   uo14b vss  nmos_rvt l=20n nfin=4  asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Cauo14  uo14a vss   {0.6f*kcap}
Cbuo14  uo14b vss   {0.65f*kcap}
Cwuo14  uo14  vss   {cwire}
Cwuo14a uo14a vss   {cwire}
Cwuo14b uo14b vss   {cwire}

.ends ce_fine_line
