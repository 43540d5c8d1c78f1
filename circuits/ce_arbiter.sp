* ============================================================================
* ce_arbiter.sp -- precharged differential arbiter with output latch
* ============================================================================

.subckt ce_arbiter g1 g2 q qb vdd vss

* ----------------------------------------------------------------------------
* Arbiter core
* ----------------------------------------------------------------------------
* The input that rises first discharges its own side through the cross-coupled
* NMOS, which then cuts off the other side. Both sides are precharged only
* while g1 and g2 are both low, so a falling input never disturbs a decision.

* precharge, series pair per side in mirrored order
Npre_1a     p1        g1       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has 1.5 ns
Npre_1b     x         g2       p1       vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has 1.5 ns
Npre_2a     p2        g2       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has 1.5 ns
Npre_2b     y         g1       p2       vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has 1.5 ns

* input devices
Nin_1       s1        g1       vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, its offset sets sigma_T
Nin_2       s2        g2       vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, its offset sets sigma_T

* cross-coupled pair
Nlat_n1     x         y        s1       vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ regeneration
Nlat_n2     y         x        s2       vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ regeneration
Nlat_p1     x         y        vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds the loser high
Nlat_p2     y         x        vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds the loser high

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* x and y reach the latch through inverters. Driving the latch gates directly
* loaded x and y by the held state, which biased each decision towards the
* previous one by a fraction of a picosecond.
Nxi_p       xi        x        vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ isolates x from the latch state
Nxi_n       xi        x        vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ isolates x from the latch state
Nyi_p       yi        y        vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ isolates y from the latch state
Nyi_n       yi        y        vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ isolates y from the latch state

* xi high sets q, yi high resets it; both low during precharge, so q holds
* until the next detection
Nsr_q_pa    q_t       yi       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_q_pb    q         qb       q_t      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_q_na    q         yi       vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_q_nb    q         qb       vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_b_pa    qb_t      xi       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_b_pb    qb        q        qb_t     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_b_na    qb        xi       vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load
Nsr_b_nb    qb        q        vss      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ one logic input load

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_p1        p1        vss  {cwire}
Cw_p2        p2        vss  {cwire}
Cw_x         x         vss  {cwire}
Cw_y         y         vss  {cwire}
Cw_s1        s1        vss  {cwire}
Cw_s2        s2        vss  {cwire}
Cw_xi        xi        vss  {cwire}
Cw_yi        yi        vss  {cwire}
Cw_q_t       q_t       vss  {cwire}
Cw_qb_t      qb_t      vss  {cwire}
Cw_q         q         vss  {cwire}
Cw_qb        qb        vss  {cwire}

.ends ce_arbiter
