* =============================================================================
* ce_junction.sp -- source and drain junction rule
* =============================================================================
* Every device carries asej, adej, psej and pdej as its fin count times the
* values below, because the kit's models simulate no junction capacitance
* without them. Each fin owns one fin pitch (27 nm, FIN.S.1) by one gate
* spacing (34 nm, GATE.S.2) of diffusion, from the ASAP7 PDK Design Rule
* Manual, release 1p7, sections 3.3 and 3.4. Diffusion shared by neighbours is
* not credited.

.param ajfin = {27n*34n}
.param pjfin = {2*(27n+34n)}
