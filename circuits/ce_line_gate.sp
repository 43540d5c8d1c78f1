* =============================================================================
* ce_line_gate.sp -- glitch-free enable gate on the line input
* =============================================================================
* The enable is latched while clk is low and ANDed with clk, so the gate
* opens and closes only between pulses and the first and last pulses
* through it are whole. The clock input carries ten gate fins of each type,
* as the first coarse cell and tap 0 did, so the clock buffer and its
* feedback copy keep their load.

.subckt ce_line_gate clk en out vdd vss

* Clock complement
Nkb_n      clkb   clk    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ latch clocks only
Nkb_p      clkb   clk    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ latch clocks only
Cclkb      clkb   vss    {cwire}

* Enable latch, transparent while clk is low
Nl_tn      lat    clkb   en     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with clk low
Nl_tp      lat    clk    en     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ transparent with clk low
Nl_in      latb   lat    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold and the enable buffer
Nl_ip      latb   lat    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ drives the hold and the enable buffer
Nl_fp      lp     latb   vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Nl_fpc     lat    clkb   lp     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with clk high
Nl_fnc     lat    clk    ln     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ hold enabled with clk high
Nl_fn      ln     latb   vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}       $ static hold, survives a stopped clock
Nop_n      open   latb   vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the enable side of the gate
Nop_p      open   latb   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ drives the enable side of the gate
Clat       lat    vss    {cwire}
Clatb      latb   vss    {cwire}
Clp        lp     vss    {cwire}
Cln        ln     vss    {cwire}
Copen      open   vss    {cwire}

* Gate, a NAND with the clock next to its output, then the line driver
* The driver is skewed against the NAND's series pull-down, so that the line
* input keeps the clock buffer's high time within 0.13 ps at every corner
* (sizing decks, 18 fins as the buffer's 20 drive the same load).
Ng_na      nd     clk    nx     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ clock side, eight of the ten n fins on clk
Ng_nb      nx     open   vss    vss  nmos_rvt l=20n nfin=16 asej={16*ajfin} adej={16*ajfin} psej={16*pjfin} pdej={16*pjfin}  $ wide, so the clock device sets the edge
Ng_pa      nd     clk    vdd    vdd  pmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}       $ clock side, eight of the ten p fins on clk
Ng_pb      nd     open   vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}       $ holds nd high while the gate is shut
Nd_n       out    nd     vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}       $ weak side, the NAND's series pull-down is slow
Nd_p       out    nd     vdd    vdd  pmos_rvt l=20n nfin=12 asej={12*ajfin} adej={12*ajfin} psej={12*pjfin} pdej={12*pjfin}  $ strong side, puts the high time back
Cnd        nd     vss    {cwire}
Cnx        nx     vss    {cwire}
Cout       out    vss    {cwire}

.ends ce_line_gate
