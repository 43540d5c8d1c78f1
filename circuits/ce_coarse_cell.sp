* =============================================================================
* ce_coarse_cell.sp -- inverter-pair delay cell with two-bit band load
* =============================================================================
* Both nodes carry the same switched load, so the partial charge through an
* n-type switch is seen once on every edge and the cell keeps its duty cycle.
* A switched-off band capacitor floats: decks start from uic.

.subckt ce_coarse_cell in out b0 b1 vdd vss

* First inverter
Np1   mid  in   vdd  vdd  pmos_rvt l=20n nfin=5 asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}       $ with the gate load, a 20 ps band 0 step at ss
Nn1   mid  in   vss  vss  nmos_rvt l=20n nfin=5 asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}       $ equal fins, rise and fall matched

* Second inverter
Np2   out  mid  vdd  vdd  pmos_rvt l=20n nfin=5 asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}       $ same as the first inverter
Nn2   out  mid  vss  vss  nmos_rvt l=20n nfin=5 asej={5*ajfin} adej={5*ajfin} psej={5*pjfin} pdej={5*pjfin}       $ same as the first inverter

* Gate load
* The fixed load is gate capacitance, not wire or a kcap capacitor, so that
* doubled wires move band 0 by under 10 %.
Ngpm  vdd  mid  vdd  vdd  pmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ sets band 0 with the inverters
Ngnm  vss  mid  vss  vss  nmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ sets band 0 with the inverters
Ngpo  vdd  out  vdd  vdd  pmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ same load on the output node
Ngno  vss  out  vss  vss  nmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ same load on the output node

* Band switches
Nma   mid  b0   mida vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ on resistance well below the band step
Nmb   mid  b1   midb vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ on resistance well below the band step
Noa   out  b0   outa vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ on resistance well below the band step
Nob   out  b1   outb vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ on resistance well below the band step


* Band capacitors
Cma   mida vss  {0.9f*kcap}
Cmb   midb vss  {3.0f*kcap}
Coa   outa vss  {0.9f*kcap}
Cob   outb vss  {3.0f*kcap}

* Wires
Cmid  mid  vss  {cwire}
Cout  out  vss  {cwire}
Cmida mida vss  {cwire}
Cmidb midb vss  {cwire}
Couta outa vss  {cwire}
Coutb outb vss  {cwire}

.ends ce_coarse_cell
