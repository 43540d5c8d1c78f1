* =============================================================================
* ce_coarse_cell.sp -- inverter-pair delay cell with two-bit band load
* =============================================================================
* Both nodes carry the same switched load, so the partial charge through an
* n-type switch is seen once on every edge and the cell keeps its duty cycle.
* A switched-off band capacitor floats: decks start from uic.

.subckt ce_coarse_cell in out b0 b1 vdd vss

* First inverter
Np1   mid  in   vdd  vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ with junctions and the next gate, 21.5 ps band 0 at ss
Nn1   mid  in   vss  vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ equal fins, rise and fall matched

* Second inverter
Np2   out  mid  vdd  vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ same as the first inverter
Nn2   out  mid  vss  vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ same as the first inverter

* Band switches
* Each switch is sized with its capacitor, because a narrow switch hides
* part of a large capacitor and the heavy bands fall short of 1.34x.
Nma   mid  b0   mida vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ wide enough not to hide its 2.0 fF
Nmb   mid  b1   midb vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ wide enough not to hide its 5.0 fF
Noa   out  b0   outa vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ as Nma
Nob   out  b1   outb vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ as Nmb

* Band capacitors
Cma   mida vss  {2.0f*kcap}     $ band 1 at 1.34x band 0 at tt, 6.3 % over the band rule's 19.23 ps boundary
Cmb   midb vss  {5.0f*kcap}     $ band 2 at 1.73x band 0 at tt, band 3 (both) at 2.20x
Coa   outa vss  {2.0f*kcap}     $ as Cma, both nodes alike for the duty cycle
Cob   outb vss  {5.0f*kcap}     $ as Cmb

* Wires
Cmid  mid  vss  {cwire}
Cout  out  vss  {cwire}
Cmida mida vss  {cwire}
Cmidb midb vss  {cwire}
Couta outa vss  {cwire}
Coutb outb vss  {cwire}

.ends ce_coarse_cell
