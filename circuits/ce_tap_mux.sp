* =============================================================================
* ce_tap_mux.sp -- 16:1 Gray-coded tap selector with two-phase select latches
* =============================================================================
* Each level is a pair of inverters with transmission gates to one output,
* switched by one Gray bit, and the taps are placed so that a one-bit change
* only swaps the old tap for the new one. Every level inverts, so each edge
* meets as many rising as falling stages and the duty cycle survives at low
* supply.
*
* A select may switch its stage only while both inputs of the pair are equal
* and the stage output has settled. Each pair therefore has a shadow latch,
* shut while its window stands, and a select latch that takes the shadow's
* value once the window stands and the stage output has reached its rail.
* The write time comes from the pair's own inputs and output, so the code
* flops only have to keep clear of the short write. The write enable fires
* only while the shadow differs from the select, so the writers stay still
* at a held code. While en is low the line is stopped, every window stands
* and both latches follow the code flops.

* -----------------------------------------------------------------------------
* Selector stage
* -----------------------------------------------------------------------------
* Each input has its own inverter and a transmission gate to the output. A
* branch switched off is cut from the output, so the stage's delay does not
* depend on its other input, and inside a window both inverters already
* drive the output's level, so a select move there takes no charge from it.
.subckt ce_tap_stage ina inb s sb out vdd vss fins=2
Npa     ia     ina    vdd    vdd  pmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}  $ the only load on the input
Nna     ia     ina    vss    vss  nmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}
Nta     out    sb     ia     vss  nmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}  $ select 0 takes ina
Nua     out    s      ia     vdd  pmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}
Npb     ib     inb    vdd    vdd  pmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}
Nnb     ib     inb    vss    vss  nmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}
Ntb     out    s      ib     vss  nmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}  $ select 1 takes inb
Nub     out    sb     ib     vdd  pmos_rvt l=20n nfin={fins} asej={(fins)*ajfin} adej={(fins)*ajfin} psej={(fins)*pjfin} pdej={(fins)*pjfin}
Cw_ia    ia     vss {cwire}
Cw_ib    ib     vss {cwire}
.ends ce_tap_stage

* -----------------------------------------------------------------------------
* Select latches
* -----------------------------------------------------------------------------
.subckt ce_tap_select_low ina inb m code en s sb vdd vss drive=2 window=1 sense=2
* window, both inputs low
Nwpa    wp     ina    vdd    vdd  pmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}  $ one fin on a tap, as on every tap
Nwpb    w      inb    wp     vdd  pmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwna    w      ina    vss    vss  nmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwnb    w      inb    vss    vss  nmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
* settling sense, md rises once the stage output stands high
Ns1p    m1     m      vdd    vdd  pmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
Ns1n    m1     m      vss    vss  nmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
Ns2p    md     m1     vdd    vdd  pmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
Ns2n    md     m1     vss    vss  nmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
* write enable, only while a change waits, so the writers stay still in lock
Ngpa    g      w      vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngpb    g      md     vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngpc    g      diff   vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngna    g      md     gn     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ series three, g opens the p writers directly
Ngnb    gn     w      gm     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Ngnc    gm     diff   vss    vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nep     e      g      vdd    vdd  pmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ opens the n writers
Nen     e      g      vss    vss  nmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
* shadow clock, shut while the window stands and the line runs
Nhpa    shn    w      vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpb    shn    md     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpc    shn    en     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhna    shn    md     hn     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhnb    hn     w      hm     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhnc    hm     en     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpp    shp    shn    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpn    shp    shn    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* shadow latch
Nxn     x      shn    code   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxp     x      shp    code   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxip    xb     x      vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nxin    xb     x      vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nxkp    xkp    xb     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxkpc   x      shn    xkp    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxknc   x      shp    xkn    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxkn    xkn    xb     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nqp     q      xb     vdd    vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}  $ writes the select, p wider for the slow rise
Nqn     q      xb     vss    vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nqbp    qb     q      vdd    vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}  $ writes the complement
Nqbn    qb     q      vss    vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
* select latch
Nsn     s      e      q      vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nsp     s      g      q      vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}
Nsbn    sb     e      qb     vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nsbp    sb     g      qb     vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}
Nksp    s      sb     vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ weak keepers, they finish the write
Nksn    s      sb     vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nksbp   sb     s      vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nksbn   sb     s      vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* pending change, the shadow differs from the select
* The compare reads the select two gates late, so a write is never cut
* before the select has crossed, and the keepers only finish it.
Nr1p    sdb    s      vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr1n    sdb    s      vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr2p    sd     sdb    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr2n    sd     sdb    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndan    diff   sdb    x      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ reads the shadow itself, two gates ahead of q
Ndap    diff   sd     x      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndbn    diff   sd     xb     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndbp    diff   sdb    xb     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Cw_wp    wp     vss {cwire}
Cw_w     w      vss {cwire}
Cw_m1    m1     vss {cwire}
Cw_md    md     vss {cwire}
Cw_g     g      vss {cwire}
Cw_gn    gn     vss {cwire}
Cw_gm    gm     vss {cwire}
Cw_e     e      vss {cwire}
Cw_shn   shn    vss {cwire}
Cw_hn    hn     vss {cwire}
Cw_hm    hm     vss {cwire}
Cw_shp   shp    vss {cwire}
Cw_diff  diff   vss {cwire}
Cw_sdb   sdb    vss {cwire}
Cw_sd    sd     vss {cwire}
Cw_x     x      vss {cwire}
Cw_xb    xb     vss {cwire}
Cw_xkp   xkp    vss {cwire}
Cw_xkn   xkn    vss {cwire}
Cw_q     q      vss {cwire}
Cw_qb    qb     vss {cwire}
.ends ce_tap_select_low

.subckt ce_tap_select_high ina inb m code en s sb vdd vss drive=2 window=1 sense=2
* window, both inputs high
Nwna    wn1    ina    vss    vss  nmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwnb    wn     inb    wn1    vss  nmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwpa    wn     ina    vdd    vdd  pmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwpb    wn     inb    vdd    vdd  pmos_rvt l=20n nfin={window} asej={(window)*ajfin} adej={(window)*ajfin} psej={(window)*pjfin} pdej={(window)*pjfin}
Nwhp    w      wn     vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nwhn    w      wn     vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* settling sense, md rises once the stage output stands low
Ns1p    md     m      vdd    vdd  pmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
Ns1n    md     m      vss    vss  nmos_rvt l=20n nfin={sense} asej={(sense)*ajfin} adej={(sense)*ajfin} psej={(sense)*pjfin} pdej={(sense)*pjfin}
* write enable, only while a change waits, so the writers stay still in lock
Ngpa    g      w      vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngpb    g      md     vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngpc    g      diff   vdd    vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}
Ngna    g      md     gn     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}  $ series three, g opens the p writers directly
Ngnb    gn     w      gm     vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Ngnc    gm     diff   vss    vss  nmos_rvt l=20n nfin=8 asej={8*ajfin} adej={8*ajfin} psej={8*pjfin} pdej={8*pjfin}
Nep     e      g      vdd    vdd  pmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}  $ opens the n writers
Nen     e      g      vss    vss  nmos_rvt l=20n nfin=10 asej={10*ajfin} adej={10*ajfin} psej={10*pjfin} pdej={10*pjfin}
* shadow clock, shut while the window stands and the line runs
Nhpa    shn    w      vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpb    shn    md     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpc    shn    en     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhna    shn    md     hn     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhnb    hn     w      hm     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhnc    hm     en     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpp    shp    shn    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nhpn    shp    shn    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
* shadow latch
Nxn     x      shn    code   vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxp     x      shp    code   vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nxip    xb     x      vdd    vdd  pmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nxin    xb     x      vss    vss  nmos_rvt l=20n nfin=4 asej={4*ajfin} adej={4*ajfin} psej={4*pjfin} pdej={4*pjfin}
Nxkp    xkp    xb     vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxkpc   x      shn    xkp    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxknc   x      shp    xkn    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nxkn    xkn    xb     vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nqp     q      xb     vdd    vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}  $ writes the select, p wider for the slow rise
Nqn     q      xb     vss    vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nqbp    qb     q      vdd    vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}  $ writes the complement
Nqbn    qb     q      vss    vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
* select latch
Nsn     s      e      q      vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nsp     s      g      q      vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}
Nsbn    sb     e      qb     vss  nmos_rvt l=20n nfin={drive} asej={(drive)*ajfin} adej={(drive)*ajfin} psej={(drive)*pjfin} pdej={(drive)*pjfin}
Nsbp    sb     g      qb     vdd  pmos_rvt l=20n nfin={drive+2} asej={(drive+2)*ajfin} adej={(drive+2)*ajfin} psej={(drive+2)*pjfin} pdej={(drive+2)*pjfin}
Nksp    s      sb     vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ weak keepers, they finish the write
Nksn    s      sb     vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nksbp   sb     s      vdd    vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Nksbn   sb     s      vss    vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
* pending change, the shadow differs from the select
* The compare reads the select two gates late, so a write is never cut
* before the select has crossed, and the keepers only finish it.
Nr1p    sdb    s      vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr1n    sdb    s      vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr2p    sd     sdb    vdd    vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Nr2n    sd     sdb    vss    vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}
Ndan    diff   sdb    x      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ reads the shadow itself, two gates ahead of q
Ndap    diff   sd     x      vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndbn    diff   sd     xb     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Ndbp    diff   sdb    xb     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}
Cw_wn1   wn1    vss {cwire}
Cw_wn    wn     vss {cwire}
Cw_w     w      vss {cwire}
Cw_md    md     vss {cwire}
Cw_g     g      vss {cwire}
Cw_gn    gn     vss {cwire}
Cw_gm    gm     vss {cwire}
Cw_e     e      vss {cwire}
Cw_shn   shn    vss {cwire}
Cw_hn    hn     vss {cwire}
Cw_hm    hm     vss {cwire}
Cw_shp   shp    vss {cwire}
Cw_diff  diff   vss {cwire}
Cw_sdb   sdb    vss {cwire}
Cw_sd    sd     vss {cwire}
Cw_x     x      vss {cwire}
Cw_xb    xb     vss {cwire}
Cw_xkp   xkp    vss {cwire}
Cw_xkn   xkn    vss {cwire}
Cw_q     q      vss {cwire}
Cw_qb    qb     vss {cwire}
.ends ce_tap_select_high

* -----------------------------------------------------------------------------
* Selector
* -----------------------------------------------------------------------------
.subckt ce_tap_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 en out vdd vss

* level 0, 3-fin inverters so that the outputs settle early in the window at ss
Xm0_0    t0    t1    s0_0   s0b_0   m0_0  vdd vss ce_tap_stage fins=3
Xm0_1    t3    t2    s0_1   s0b_1   m0_1  vdd vss ce_tap_stage fins=3
Xm0_2    t7    t6    s0_2   s0b_2   m0_2  vdd vss ce_tap_stage fins=3
Xm0_3    t4    t5    s0_3   s0b_3   m0_3  vdd vss ce_tap_stage fins=3
Xm0_4    t15   t14   s0_4   s0b_4   m0_4  vdd vss ce_tap_stage fins=3
Xm0_5    t12   t13   s0_5   s0b_5   m0_5  vdd vss ce_tap_stage fins=3
Xm0_6    t8    t9    s0_6   s0b_6   m0_6  vdd vss ce_tap_stage fins=3
Xm0_7    t11   t10   s0_7   s0b_7   m0_7  vdd vss ce_tap_stage fins=3
Xl0_0    t0    t1    m0_0  s0   en s0_0   s0b_0   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_1    t3    t2    m0_1  s0   en s0_1   s0b_1   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_2    t7    t6    m0_2  s0   en s0_2   s0b_2   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_3    t4    t5    m0_3  s0   en s0_3   s0b_3   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_4    t15   t14   m0_4  s0   en s0_4   s0b_4   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_5    t12   t13   m0_5  s0   en s0_5   s0b_5   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_6    t8    t9    m0_6  s0   en s0_6   s0b_6   vdd vss ce_tap_select_low drive=6 window=1 sense=3
Xl0_7    t11   t10   m0_7  s0   en s0_7   s0b_7   vdd vss ce_tap_select_low drive=6 window=1 sense=3

* level 1
Xm1_0    m0_0  m0_1  s1_0   s1b_0   m1_0  vdd vss ce_tap_stage fins=3
Xm1_1    m0_2  m0_3  s1_1   s1b_1   m1_1  vdd vss ce_tap_stage fins=3
Xm1_2    m0_4  m0_5  s1_2   s1b_2   m1_2  vdd vss ce_tap_stage fins=3
Xm1_3    m0_6  m0_7  s1_3   s1b_3   m1_3  vdd vss ce_tap_stage fins=3
Xl1_0    m0_0  m0_1  m1_0  s1   en s1_0   s1b_0   vdd vss ce_tap_select_high drive=6 window=2 sense=3
Xl1_1    m0_2  m0_3  m1_1  s1   en s1_1   s1b_1   vdd vss ce_tap_select_high drive=6 window=2 sense=3
Xl1_2    m0_4  m0_5  m1_2  s1   en s1_2   s1b_2   vdd vss ce_tap_select_high drive=6 window=2 sense=3
Xl1_3    m0_6  m0_7  m1_3  s1   en s1_3   s1b_3   vdd vss ce_tap_select_high drive=6 window=2 sense=3

* level 2, 5 fins for its short windows at ss
Xm2_0    m1_0  m1_1  s2_0   s2b_0   m2_0  vdd vss ce_tap_stage fins=5
Xm2_1    m1_2  m1_3  s2_1   s2b_1   m2_1  vdd vss ce_tap_stage fins=5
Xl2_0    m1_0  m1_1  m2_0  s2   en s2_0   s2b_0   vdd vss ce_tap_select_low drive=8 window=2 sense=4
Xl2_1    m1_2  m1_3  m2_1  s2   en s2_1   s2b_1   vdd vss ce_tap_select_low drive=8 window=2 sense=4

* level 3
Xm3_0    m2_0  m2_1  s3_0   s3b_0   m3    vdd vss ce_tap_stage fins=4
Xl3_0    m2_0  m2_1  m3    s3   en s3_0   s3b_0   vdd vss ce_tap_select_high drive=8 window=2 sense=2

* output stage
Nqp     m4     m3     vdd    vdd  pmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}  $ fan-out 3 into the output driver
Nqn     m4     m3     vss    vss  nmos_rvt l=20n nfin=6 asej={6*ajfin} adej={6*ajfin} psej={6*pjfin} pdej={6*pjfin}
Nop     out    m4     vdd    vdd  pmos_rvt l=20n nfin=20 asej={20*ajfin} adej={20*ajfin} psej={20*pjfin} pdej={20*pjfin}  $ drives the fine line and the retime clock
Non     out    m4     vss    vss  nmos_rvt l=20n nfin=23 asej={23*ajfin} adej={23*ajfin} psej={23*pjfin} pdej={23*pjfin}  $ three fins over the pull-up, balances the duty cycle

* wires
Cw_m0_0  m0_0   vss {cwire}
Cw_m0_1  m0_1   vss {cwire}
Cw_m0_2  m0_2   vss {cwire}
Cw_m0_3  m0_3   vss {cwire}
Cw_m0_4  m0_4   vss {cwire}
Cw_m0_5  m0_5   vss {cwire}
Cw_m0_6  m0_6   vss {cwire}
Cw_m0_7  m0_7   vss {cwire}
Cw_m1_0  m1_0   vss {cwire}
Cw_m1_1  m1_1   vss {cwire}
Cw_m1_2  m1_2   vss {cwire}
Cw_m1_3  m1_3   vss {cwire}
Cw_m2_0  m2_0   vss {cwire}
Cw_m2_1  m2_1   vss {cwire}
Cw_m3    m3     vss {cwire}
Cw_m4    m4     vss {cwire}
Cw_out   out    vss {cwire}
Cw_s0_0  s0_0   vss {cwire}
Cw_s0_1  s0_1   vss {cwire}
Cw_s0_2  s0_2   vss {cwire}
Cw_s0_3  s0_3   vss {cwire}
Cw_s0_4  s0_4   vss {cwire}
Cw_s0_5  s0_5   vss {cwire}
Cw_s0_6  s0_6   vss {cwire}
Cw_s0_7  s0_7   vss {cwire}
Cw_s1_0  s1_0   vss {cwire}
Cw_s1_1  s1_1   vss {cwire}
Cw_s1_2  s1_2   vss {cwire}
Cw_s1_3  s1_3   vss {cwire}
Cw_s2_0  s2_0   vss {cwire}
Cw_s2_1  s2_1   vss {cwire}
Cw_s3_0  s3_0   vss {cwire}
Cw_s0b_0 s0b_0  vss {cwire}
Cw_s0b_1 s0b_1  vss {cwire}
Cw_s0b_2 s0b_2  vss {cwire}
Cw_s0b_3 s0b_3  vss {cwire}
Cw_s0b_4 s0b_4  vss {cwire}
Cw_s0b_5 s0b_5  vss {cwire}
Cw_s0b_6 s0b_6  vss {cwire}
Cw_s0b_7 s0b_7  vss {cwire}
Cw_s1b_0 s1b_0  vss {cwire}
Cw_s1b_1 s1b_1  vss {cwire}
Cw_s1b_2 s1b_2  vss {cwire}
Cw_s1b_3 s1b_3  vss {cwire}
Cw_s2b_0 s2b_0  vss {cwire}
Cw_s2b_1 s2b_1  vss {cwire}
Cw_s3b_0 s3b_0  vss {cwire}

.ends ce_tap_mux
