* =============================================================================
* ce_coarse_cell.sp -- inverter-pair delay cell with two-bit band load
* =============================================================================
* Both nodes carry the same switched load, so the partial charge through an
* n-type switch is seen once on every edge and the cell keeps its duty cycle.
* A switched-off band capacitor floats: decks start from uic.

.subckt ce_coarse_cell in out b0 b1 vdd vss

* First inverter
Np1   mid  in   vdd  vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ with junctions and the next gate, 20.7 ps band 0 at ss
Nn1   mid  in   vss  vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ equal fins, rise and fall matched

* Second inverter
Np2   out  mid  vdd  vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ same as the first inverter
Nn2   out  mid  vss  vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ same as the first inverter

* Band switches
* The switch drains load band 0 as well, so the switches are kept narrow:
* with 8 fins on each node, band 0 at ss lies 7.5 % over the band rule's
* 19.23 ps boundary. The capacitors are sized for the part of their charge
* that the switches let through.
Nma   mid  b0   mida vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ 4 fins for 2.7 fF
Nmb   mid  b1   midb vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ narrow for its 4.6 fF, keeps band 0 low
Noa   out  b0   outa vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ as Nma
Nob   out  b1   outb vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}       $ as Nmb

* Band capacitors
Cma   mida vss  {2.7f*kcap}     $ band 1 at tt 6.8 % over the boundary, band 0 24 % under it
Cmb   midb vss  {4.6f*kcap}     $ with Cma, band 3 at ff 7.5 % over the boundary, band 2 20 % under it
Coa   outa vss  {2.7f*kcap}     $ as Cma, both nodes alike for the duty cycle
Cob   outb vss  {4.6f*kcap}     $ as Cmb

* Wires
Cmid  mid  vss  {cwire}
Cout  out  vss  {cwire}
Cmida mida vss  {cwire}
Cmidb midb vss  {cwire}
Couta outa vss  {cwire}
Coutb outb vss  {cwire}

.ends ce_coarse_cell
