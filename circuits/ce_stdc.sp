* ============================================================================
* ce_stdc.sp -- eight arbiters on one input pair
* ============================================================================

* Includes nothing. The leaf ce_arbiter comes before this file in every deck.

.subckt ce_stdc g1 g2 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Xarb0       g1 g2 q0 qb0 vdd vss ce_arbiter
Xarb1       g1 g2 q1 qb1 vdd vss ce_arbiter
Xarb2       g1 g2 q2 qb2 vdd vss ce_arbiter
Xarb3       g1 g2 q3 qb3 vdd vss ce_arbiter
Xarb4       g1 g2 q4 qb4 vdd vss ce_arbiter
Xarb5       g1 g2 q5 qb5 vdd vss ce_arbiter
Xarb6       g1 g2 q6 qb6 vdd vss ce_arbiter
Xarb7       g1 g2 q7 qb7 vdd vss ce_arbiter

.ends ce_stdc
