* =============================================================================
* ce_fine_line.sp -- inverter pair with binary-weighted unit loads
* =============================================================================
* A unit copies one coarse node's load: the same gate fins, band switches,
* band capacitors and three wires, so the fine range follows the coarse step
* in every band. Bit k is 2^k whole units on the output node. An unused unit
* floats behind its gate: decks start from uic.

.subckt ce_fine_line in out f0 f1 f2 f3 b0 b1 vdd vss

* First inverter
Npa   node in   vdd vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}    $ drives the second inverter at fan-out 2.5
Nna   node in   vss vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}    $ equal fins, rise and fall matched

* Second inverter, loaded by the units
Npb   out  node vdd vdd pmos_rvt l=20n nfin=29 asej={29*ajfin} adej={29*ajfin} psej={29*pjfin} pdej={29*pjfin}    $ sets k_f, fine range over coarse step, to 1.27
Nnb   out  node vss vss nmos_rvt l=20n nfin=29 asej={29*ajfin} adej={29*ajfin} psej={29*pjfin} pdej={29*pjfin}    $ equal fins, rise and fall matched

* Code buffers
* The unit gates couple every output edge into their controls, so each bit
* has its own buffers, scaled with its unit count, to keep the gates stiff.
Nbp0  f0b f0  vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}           $ scaled with the bit's units
Nbn0  f0b f0  vss vss nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}           $ scaled with the bit's units
Npp0  f0p f0b vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}           $ scaled with the bit's units
Npn0  f0p f0b vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}           $ scaled with the bit's units
Nbp1  f1b f1  vdd vdd pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}           $ scaled with the bit's units
Nbn1  f1b f1  vss vss nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}           $ scaled with the bit's units
Npp1  f1p f1b vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}           $ scaled with the bit's units
Npn1  f1p f1b vss vss nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}           $ scaled with the bit's units
Nbp2  f2b f2  vdd vdd pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}           $ scaled with the bit's units
Nbn2  f2b f2  vss vss nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}           $ scaled with the bit's units
Npp2  f2p f2b vdd vdd pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}           $ scaled with the bit's units
Npn2  f2p f2b vss vss nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}           $ scaled with the bit's units
Nbp3  f3b f3  vdd vdd pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}           $ scaled with the bit's units
Nbn3  f3b f3  vss vss nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}           $ scaled with the bit's units
Npp3  f3p f3b vdd vdd pmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}      $ scaled with the bit's units
Npn3  f3p f3b vss vss nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}      $ scaled with the bit's units

* Bit 0, 1 unit
Nsnu00 out  f0p u00  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu00 out  f0b u00  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu00 vdd  u00  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu00 vss  u00  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau00  u00  b0   u00a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu00  u00  b1   u00b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau00  u00a vss  {0.9f*kcap}
Cbu00  u00b vss  {3.0f*kcap}

* Bit 1, 2 units
Nsnu01 out  f1p u01  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu01 out  f1b u01  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu01 vdd  u01  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu01 vss  u01  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau01  u01  b0   u01a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu01  u01  b1   u01b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau01  u01a vss  {0.9f*kcap}
Cbu01  u01b vss  {3.0f*kcap}
Nsnu02 out  f1p u02  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu02 out  f1b u02  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu02 vdd  u02  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu02 vss  u02  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau02  u02  b0   u02a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu02  u02  b1   u02b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau02  u02a vss  {0.9f*kcap}
Cbu02  u02b vss  {3.0f*kcap}

* Bit 2, 4 units
Nsnu03 out  f2p u03  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu03 out  f2b u03  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu03 vdd  u03  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu03 vss  u03  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau03  u03  b0   u03a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu03  u03  b1   u03b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau03  u03a vss  {0.9f*kcap}
Cbu03  u03b vss  {3.0f*kcap}
Nsnu04 out  f2p u04  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu04 out  f2b u04  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu04 vdd  u04  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu04 vss  u04  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau04  u04  b0   u04a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu04  u04  b1   u04b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau04  u04a vss  {0.9f*kcap}
Cbu04  u04b vss  {3.0f*kcap}
Nsnu05 out  f2p u05  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu05 out  f2b u05  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu05 vdd  u05  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu05 vss  u05  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau05  u05  b0   u05a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu05  u05  b1   u05b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau05  u05a vss  {0.9f*kcap}
Cbu05  u05b vss  {3.0f*kcap}
Nsnu06 out  f2p u06  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu06 out  f2b u06  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu06 vdd  u06  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu06 vss  u06  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau06  u06  b0   u06a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu06  u06  b1   u06b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau06  u06a vss  {0.9f*kcap}
Cbu06  u06b vss  {3.0f*kcap}

* Bit 3, 8 units
Nsnu07 out  f3p u07  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu07 out  f3b u07  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu07 vdd  u07  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu07 vss  u07  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau07  u07  b0   u07a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu07  u07  b1   u07b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau07  u07a vss  {0.9f*kcap}
Cbu07  u07b vss  {3.0f*kcap}
Nsnu08 out  f3p u08  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu08 out  f3b u08  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu08 vdd  u08  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu08 vss  u08  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau08  u08  b0   u08a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu08  u08  b1   u08b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau08  u08a vss  {0.9f*kcap}
Cbu08  u08b vss  {3.0f*kcap}
Nsnu09 out  f3p u09  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu09 out  f3b u09  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu09 vdd  u09  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu09 vss  u09  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau09  u09  b0   u09a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu09  u09  b1   u09b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau09  u09a vss  {0.9f*kcap}
Cbu09  u09b vss  {3.0f*kcap}
Nsnu10 out  f3p u10  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu10 out  f3b u10  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu10 vdd  u10  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu10 vss  u10  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau10  u10  b0   u10a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu10  u10  b1   u10b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau10  u10a vss  {0.9f*kcap}
Cbu10  u10b vss  {3.0f*kcap}
Nsnu11 out  f3p u11  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu11 out  f3b u11  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu11 vdd  u11  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu11 vss  u11  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau11  u11  b0   u11a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu11  u11  b1   u11b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau11  u11a vss  {0.9f*kcap}
Cbu11  u11b vss  {3.0f*kcap}
Nsnu12 out  f3p u12  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu12 out  f3b u12  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu12 vdd  u12  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu12 vss  u12  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau12  u12  b0   u12a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu12  u12  b1   u12b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau12  u12a vss  {0.9f*kcap}
Cbu12  u12b vss  {3.0f*kcap}
Nsnu13 out  f3p u13  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu13 out  f3b u13  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu13 vdd  u13  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu13 vss  u13  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau13  u13  b0   u13a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu13  u13  b1   u13b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau13  u13a vss  {0.9f*kcap}
Cbu13  u13b vss  {3.0f*kcap}
Nsnu14 out  f3p u14  vss nmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Nspu14 out  f3b u14  vdd pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}   $ unit gate, small against the unit
Ngpu14 vdd  u14  vdd  vdd pmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Ngnu14 vss  u14  vss  vss nmos_rvt l=20n nfin=15 asej={15*ajfin} adej={15*ajfin} psej={15*pjfin} pdej={15*pjfin}  $ gate load of a coarse node
Nau14  u14  b0   u14a vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Nbu14  u14  b1   u14b vss nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ band switch of a coarse node
Cau14  u14a vss  {0.9f*kcap}
Cbu14  u14b vss  {3.0f*kcap}

* Wires
Cwnode  node  vss {cwire}
Cwout   out   vss {cwire}
Cwf0b   f0b   vss {cwire}
Cwf1b   f1b   vss {cwire}
Cwf2b   f2b   vss {cwire}
Cwf3b   f3b   vss {cwire}
Cwf0p   f0p   vss {cwire}
Cwf1p   f1p   vss {cwire}
Cwf2p   f2p   vss {cwire}
Cwf3p   f3p   vss {cwire}
Cwu00   u00   vss {cwire}
Cwu00a  u00a  vss {cwire}
Cwu00b  u00b  vss {cwire}
Cwu01   u01   vss {cwire}
Cwu01a  u01a  vss {cwire}
Cwu01b  u01b  vss {cwire}
Cwu02   u02   vss {cwire}
Cwu02a  u02a  vss {cwire}
Cwu02b  u02b  vss {cwire}
Cwu03   u03   vss {cwire}
Cwu03a  u03a  vss {cwire}
Cwu03b  u03b  vss {cwire}
Cwu04   u04   vss {cwire}
Cwu04a  u04a  vss {cwire}
Cwu04b  u04b  vss {cwire}
Cwu05   u05   vss {cwire}
Cwu05a  u05a  vss {cwire}
Cwu05b  u05b  vss {cwire}
Cwu06   u06   vss {cwire}
Cwu06a  u06a  vss {cwire}
Cwu06b  u06b  vss {cwire}
Cwu07   u07   vss {cwire}
Cwu07a  u07a  vss {cwire}
Cwu07b  u07b  vss {cwire}
Cwu08   u08   vss {cwire}
Cwu08a  u08a  vss {cwire}
Cwu08b  u08b  vss {cwire}
Cwu09   u09   vss {cwire}
Cwu09a  u09a  vss {cwire}
Cwu09b  u09b  vss {cwire}
Cwu10   u10   vss {cwire}
Cwu10a  u10a  vss {cwire}
Cwu10b  u10b  vss {cwire}
Cwu11   u11   vss {cwire}
Cwu11a  u11a  vss {cwire}
Cwu11b  u11b  vss {cwire}
Cwu12   u12   vss {cwire}
Cwu12a  u12a  vss {cwire}
Cwu12b  u12b  vss {cwire}
Cwu13   u13   vss {cwire}
Cwu13a  u13a  vss {cwire}
Cwu13b  u13b  vss {cwire}
Cwu14   u14   vss {cwire}
Cwu14a  u14a  vss {cwire}
Cwu14b  u14b  vss {cwire}

.ends ce_fine_line
