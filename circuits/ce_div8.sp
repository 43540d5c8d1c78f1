* ============================================================================
* ce_div8.sp -- TSPC divide-by-8 with gated logic clock
* ============================================================================

.subckt ce_div8 clk en clk_free clk_logic win vdd vss

* ----------------------------------------------------------------------------
* Johnson counter, four TSPC flops
* ----------------------------------------------------------------------------
* Each flop holds qb through a keeper while clk is low. While clk is high the
* state sits on y, which decays within a few hundred nanoseconds at ss and
* 125 C, so a second set of keepers holds y, and x below it, once the late
* clock shows that y has evaluated. No keeper is on while y evaluates or
* precharges, to avoid a fight at a clock edge.

* flop 0
Nin_p0      a0        qb3       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pc0     x0        clk       a0      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nin_n0      x0        qb3       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Npre_p0     y0        clk       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Npre_n0     y0        x0        b0      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Npre_nc0    b0        clk       vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Nout_p0     qb0       y0        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ sets the clock-to-output rise
Nout_n0     qb0       y0        c0      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nout_nc0    c0        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nkeep_p0    k0        q0        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb high with clk low
Nkeep_pc0   qb0       clk       k0      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper off while clk is high
Nkeep_n0    c0        q0        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb low through y
Nhold_p0    y0        qb0       h0      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y high with clk high
Nhold_pd0   h0        late_b    g0      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_pc0   g0        clk_b     vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Nhold_n0    y0        qb0       m0      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y low with clk high
Nhold_nd0   m0        late      b0      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated, clocked through b
Nhold_x0    x0        y0        r0      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds x low so it cannot creep up under y
Nhold_xd0   r0        late      s0      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_xc0   s0        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Ninv_p0     q0        qb0       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic
Ninv_n0     q0        qb0       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic

* flop 1
Nin_p1      a1        q0        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pc1     x1        clk       a1      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nin_n1      x1        q0        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Npre_p1     y1        clk       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Npre_n1     y1        x1        b1      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Npre_nc1    b1        clk       vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Nout_p1     qb1       y1        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ sets the clock-to-output rise
Nout_n1     qb1       y1        c1      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nout_nc1    c1        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nkeep_p1    k1        q1        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb high with clk low
Nkeep_pc1   qb1       clk       k1      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper off while clk is high
Nkeep_n1    c1        q1        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb low through y
Nhold_p1    y1        qb1       h1      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y high with clk high
Nhold_pd1   h1        late_b    g1      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_pc1   g1        clk_b     vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Nhold_n1    y1        qb1       m1      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y low with clk high
Nhold_nd1   m1        late      b1      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated, clocked through b
Nhold_x1    x1        y1        r1      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds x low so it cannot creep up under y
Nhold_xd1   r1        late      s1      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_xc1   s1        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Ninv_p1     q1        qb1       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic
Ninv_n1     q1        qb1       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic

* flop 2
* self-correcting input, d2 = q1 and (q0 or q2)
Nin_p2      a2        q1        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pa2     f2        q0        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pb2     a2        q2        f2      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pc2     x2        clk       a2      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nin_n2      x2        q1        e2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_na2     e2        q0        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_nb2     e2        q2        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Npre_p2     y2        clk       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Npre_n2     y2        x2        b2      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Npre_nc2    b2        clk       vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Nout_p2     qb2       y2        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ sets the clock-to-output rise
Nout_n2     qb2       y2        c2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nout_nc2    c2        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nkeep_p2    k2        q2        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb high with clk low
Nkeep_pc2   qb2       clk       k2      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper off while clk is high
Nkeep_n2    c2        q2        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb low through y
Nhold_p2    y2        qb2       h2      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y high with clk high
Nhold_pd2   h2        late_b    g2      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_pc2   g2        clk_b     vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Nhold_n2    y2        qb2       m2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y low with clk high
Nhold_nd2   m2        late      b2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated, clocked through b
Nhold_x2    x2        y2        r2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds x low so it cannot creep up under y
Nhold_xd2   r2        late      s2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_xc2   s2        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Ninv_p2     q2        qb2       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic
Ninv_n2     q2        qb2       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic

* flop 3
Nin_p3      a3        q2        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Nin_pc3     x3        clk       a3      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nin_n3      x3        q2        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum, half a period to settle
Npre_p3     y3        clk       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ precharge has half a period
Npre_n3     y3        x3        b3      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Npre_nc3    b3        clk       vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ fast y discharge limits the qb dip
Nout_p3     qb3       y3        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ sets the clock-to-output rise
Nout_n3     qb3       y3        c3      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nout_nc3    c3        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ weak against y, limits the qb dip
Nkeep_p3    k3        q3        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb high with clk low
Nkeep_pc3   qb3       clk       k3      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper off while clk is high
Nkeep_n3    c3        q3        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds qb low through y
Nhold_p3    y3        qb3       h3      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y high with clk high
Nhold_pd3   h3        late_b    g3      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_pc3   g3        clk_b     vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Nhold_n3    y3        qb3       m3      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ keeper, holds y low with clk high
Nhold_nd3   m3        late      b3      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated, clocked through b
Nhold_x3    x3        y3        r3      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds x low so it cannot creep up under y
Nhold_xd3   r3        late      s3      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ on once y has evaluated
Nhold_xc3   s3        clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ off as soon as clk falls
Ninv_p3     q3        qb3       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic
Ninv_n3     q3        qb3       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one flop and the gate logic

* ----------------------------------------------------------------------------
* Keeper clock
* ----------------------------------------------------------------------------
* late rises four gate delays after clk, well after y has evaluated and well
* inside half a period at every corner.
Nlate_p1    clk_b     clk       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nlate_n1    clk_b     clk       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ minimum clock load
Nlate_p2    late_1    clk_b     vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ delay only
Nlate_n2    late_1    clk_b     vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ delay only
Nlate_p3    late_b    late_1    vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ delay only
Nlate_n3    late_b    late_1    vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ delay only
Nlate_p4    late      late_b    vdd     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ drives eight keeper gates
Nlate_n4    late      late_b    vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ drives eight keeper gates

* ----------------------------------------------------------------------------
* Enable latch
* ----------------------------------------------------------------------------
* en_q = en and (open or en_q). The latch is set only in state 0001, where
* clk_logic and win are both low, and a gated pulse therefore starts whole.
* en low clears it at once to keep both outputs low from power-up. Note that
* en falls only after the watchdog has missed the reference for three bus
* cycles, and a pulse cut then has lasted many periods.
Nopen_pa    s_open    q2        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ decode, static for a period
Nopen_pb    open      qb3       s_open  vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ decode, static for a period
Nopen_na    open      q2        vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ decode, static for a period
Nopen_nb    open      qb3       vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ decode, static for a period

Nlat_pe     en_n      en        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ clears the latch while en is low
Nlat_po     l1        open      vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds en_n high while closed
Nlat_pq     en_n      en_q      l1      vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds en_n high while closed
Nlat_ne     en_n      en        l2      vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ series, a period to settle
Nlat_no     l2        open      vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ sets the latch in state 0001
Nlat_nq     l2        en_q      vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ holds en_n low while closed
Nlatq_p     en_q      en_n      vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives three gates
Nlatq_n     en_q      en_n      vss     vss  nmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives three gates

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* clk_free, ungated
Nfree_p     clk_free  qb0       vdd     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ logic load of about 8 fins
Nfree_n     clk_free  qb0       vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ logic load of about 8 fins

* clk_logic = q0 and en_q
Nlog_pa     logic_n   q0        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one inverter
Nlog_pb     logic_n   en_q      vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one inverter
Nlog_na     logic_n   q0        l5      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ stacked, matches the pull-up
Nlog_nb     l5        en_q      vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ stacked, matches the pull-up
Nlogo_p     clk_logic logic_n   vdd     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ logic load of about 8 fins
Nlogo_n     clk_logic logic_n   vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ logic load of about 8 fins

* win = not q0 and q1 and en_q, high in state 0111
Nwin_pa     win_n     qb0       vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one inverter
Nwin_pb     win_n     q1        vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one inverter
Nwin_pc     win_n     en_q      vdd     vdd  pmos_rvt l=20n nfin=1 asej={1*ajfin} adej={1*ajfin} psej={1*pjfin} pdej={1*pjfin}  $ drives one inverter
Nwin_na     win_n     qb0       l6      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ stacked three high
Nwin_nb     l6        q1        l7      vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ stacked three high
Nwin_nc     l7        en_q      vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ stacked three high
Nwino_p     win       win_n     vdd     vdd  pmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ edge gate load
Nwino_n     win       win_n     vss     vss  nmos_rvt l=20n nfin=2 asej={2*ajfin} adej={2*ajfin} psej={2*pjfin} pdej={2*pjfin}  $ edge gate load

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_a0         a0         vss  {cwire}
Cw_x0         x0         vss  {cwire}
Cw_y0         y0         vss  {cwire}
Cw_b0         b0         vss  {cwire}
Cw_q0         q0         vss  {cwire}
Cw_c0         c0         vss  {cwire}
Cw_k0         k0         vss  {cwire}
Cw_h0         h0         vss  {cwire}
Cw_g0         g0         vss  {cwire}
Cw_m0         m0         vss  {cwire}
Cw_r0         r0         vss  {cwire}
Cw_s0         s0         vss  {cwire}
Cw_qb0        qb0        vss  {cwire}
Cw_a1         a1         vss  {cwire}
Cw_x1         x1         vss  {cwire}
Cw_y1         y1         vss  {cwire}
Cw_b1         b1         vss  {cwire}
Cw_q1         q1         vss  {cwire}
Cw_c1         c1         vss  {cwire}
Cw_k1         k1         vss  {cwire}
Cw_h1         h1         vss  {cwire}
Cw_g1         g1         vss  {cwire}
Cw_m1         m1         vss  {cwire}
Cw_r1         r1         vss  {cwire}
Cw_s1         s1         vss  {cwire}
Cw_qb1        qb1        vss  {cwire}
Cw_a2         a2         vss  {cwire}
Cw_x2         x2         vss  {cwire}
Cw_y2         y2         vss  {cwire}
Cw_b2         b2         vss  {cwire}
Cw_q2         q2         vss  {cwire}
Cw_c2         c2         vss  {cwire}
Cw_k2         k2         vss  {cwire}
Cw_h2         h2         vss  {cwire}
Cw_g2         g2         vss  {cwire}
Cw_m2         m2         vss  {cwire}
Cw_r2         r2         vss  {cwire}
Cw_s2         s2         vss  {cwire}
Cw_qb2        qb2        vss  {cwire}
Cw_a3         a3         vss  {cwire}
Cw_x3         x3         vss  {cwire}
Cw_y3         y3         vss  {cwire}
Cw_b3         b3         vss  {cwire}
Cw_q3         q3         vss  {cwire}
Cw_c3         c3         vss  {cwire}
Cw_k3         k3         vss  {cwire}
Cw_h3         h3         vss  {cwire}
Cw_g3         g3         vss  {cwire}
Cw_m3         m3         vss  {cwire}
Cw_r3         r3         vss  {cwire}
Cw_s3         s3         vss  {cwire}
Cw_qb3        qb3        vss  {cwire}
Cw_e2         e2         vss  {cwire}
Cw_f2         f2         vss  {cwire}
Cw_clk_b      clk_b      vss  {cwire}
Cw_late_1     late_1     vss  {cwire}
Cw_late_b     late_b     vss  {cwire}
Cw_late       late       vss  {cwire}
Cw_s_open     s_open     vss  {cwire}
Cw_open       open       vss  {cwire}
Cw_l1         l1         vss  {cwire}
Cw_l2         l2         vss  {cwire}
Cw_en_n       en_n       vss  {cwire}
Cw_en_q       en_q       vss  {cwire}
Cw_logic_n    logic_n    vss  {cwire}
Cw_l5         l5         vss  {cwire}
Cw_win_n      win_n      vss  {cwire}
Cw_l6         l6         vss  {cwire}
Cw_l7         l7         vss  {cwire}
Cw_clk_free   clk_free   vss  {cwire}
Cw_clk_logic  clk_logic  vss  {cwire}
Cw_win        win        vss  {cwire}

.ends ce_div8
