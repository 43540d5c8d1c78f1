* =============================================================================
* ce_coarse_line.sp -- sixteen coarse cells and a dummy
* =============================================================================
* Tap t0 is the line input: the parent must tie in and t0 to one net. The
* dummy cell after t15 gives the last tap the same load as every other tap.

.subckt ce_coarse_line in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 vdd vss

* Cells
Xc1   in   t1   b0 b1 vdd vss ce_coarse_cell
Xc2   t1   t2   b0 b1 vdd vss ce_coarse_cell
Xc3   t2   t3   b0 b1 vdd vss ce_coarse_cell
Xc4   t3   t4   b0 b1 vdd vss ce_coarse_cell
Xc5   t4   t5   b0 b1 vdd vss ce_coarse_cell
Xc6   t5   t6   b0 b1 vdd vss ce_coarse_cell
Xc7   t6   t7   b0 b1 vdd vss ce_coarse_cell
Xc8   t7   t8   b0 b1 vdd vss ce_coarse_cell
Xc9   t8   t9   b0 b1 vdd vss ce_coarse_cell
Xc10  t9   t10  b0 b1 vdd vss ce_coarse_cell
Xc11  t10  t11  b0 b1 vdd vss ce_coarse_cell
Xc12  t11  t12  b0 b1 vdd vss ce_coarse_cell
Xc13  t12  t13  b0 b1 vdd vss ce_coarse_cell
Xc14  t13  t14  b0 b1 vdd vss ce_coarse_cell
Xc15  t14  t15  b0 b1 vdd vss ce_coarse_cell

* Dummy load on t15
Xcd   t15  tend b0 b1 vdd vss ce_coarse_cell


.ends ce_coarse_line
