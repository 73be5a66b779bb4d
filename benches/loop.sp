MAMRIS loop bench: loop gain of the active diodes by double injection at B
* ============================================================================
* loop.sp   Loop gain of D1 and D2 at three pass currents
* ============================================================================

* The loop of each diode is broken between B and SENSE, the amplifier's
* sense of B.  One copy takes a series voltage and one a shunt current at
* the break, and T = (Tv Ti - 1) / (Tv + Ti + 2).  A DC source holds the
* pass current, CP and RP stand on B, and the far side of the transducer
* is an AC ground.

* ----------------------------------------------------------------------------
* Bias and transducer
* ----------------------------------------------------------------------------
.param ibias=20n cp=25n rp=1meg

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* D2's load current leaves B into a node 1 V below VSS, D1's enters B from a
* node 1 V above VRECT.  VDD and VRECT are one node.
Vdd       vdd     0       {vdd}
Vneg      neg     0       -1
Vpos      pos     0       {vdd + 1}

* ----------------------------------------------------------------------------
* D2
* ----------------------------------------------------------------------------
Ib_lo1uv    ib_lo1uv    0       {ibias}
Il_lo1uv    b_lo1uv     neg     1u
Cp_lo1uv    b_lo1uv     0       {cp}
Rp_lo1uv    b_lo1uv     0       {rp}
Vz_lo1uv    s_lo1uv     b_lo1uv     DC 0 AC 1
Xlo1uv     b_lo1uv 0 vdd ib_lo1uv g_lo1uv s_lo1uv adiode_lo

Ib_lo1ui    ib_lo1ui    0       {ibias}
Il_lo1ui    b_lo1ui     neg     1u
Cp_lo1ui    b_lo1ui     0       {cp}
Rp_lo1ui    b_lo1ui     0       {rp}
Vx_lo1ui    j_lo1ui     s_lo1ui     0
Vy_lo1ui    j_lo1ui     b_lo1ui     0
Iz_lo1ui    0       j_lo1ui     DC 0 AC 1
Xlo1ui     b_lo1ui 0 vdd ib_lo1ui g_lo1ui s_lo1ui adiode_lo

Ib_lo10uv   ib_lo10uv   0       {ibias}
Il_lo10uv   b_lo10uv    neg     10u
Cp_lo10uv   b_lo10uv    0       {cp}
Rp_lo10uv   b_lo10uv    0       {rp}
Vz_lo10uv   s_lo10uv    b_lo10uv    DC 0 AC 1
Xlo10uv    b_lo10uv 0 vdd ib_lo10uv g_lo10uv s_lo10uv adiode_lo

Ib_lo10ui   ib_lo10ui   0       {ibias}
Il_lo10ui   b_lo10ui    neg     10u
Cp_lo10ui   b_lo10ui    0       {cp}
Rp_lo10ui   b_lo10ui    0       {rp}
Vx_lo10ui   j_lo10ui    s_lo10ui    0
Vy_lo10ui   j_lo10ui    b_lo10ui    0
Iz_lo10ui   0       j_lo10ui    DC 0 AC 1
Xlo10ui    b_lo10ui 0 vdd ib_lo10ui g_lo10ui s_lo10ui adiode_lo

Ib_lo45uv   ib_lo45uv   0       {ibias}
Il_lo45uv   b_lo45uv    neg     45u
Cp_lo45uv   b_lo45uv    0       {cp}
Rp_lo45uv   b_lo45uv    0       {rp}
Vz_lo45uv   s_lo45uv    b_lo45uv    DC 0 AC 1
Xlo45uv    b_lo45uv 0 vdd ib_lo45uv g_lo45uv s_lo45uv adiode_lo

Ib_lo45ui   ib_lo45ui   0       {ibias}
Il_lo45ui   b_lo45ui    neg     45u
Cp_lo45ui   b_lo45ui    0       {cp}
Rp_lo45ui   b_lo45ui    0       {rp}
Vx_lo45ui   j_lo45ui    s_lo45ui    0
Vy_lo45ui   j_lo45ui    b_lo45ui    0
Iz_lo45ui   0       j_lo45ui    DC 0 AC 1
Xlo45ui    b_lo45ui 0 vdd ib_lo45ui g_lo45ui s_lo45ui adiode_lo

* ----------------------------------------------------------------------------
* D1
* ----------------------------------------------------------------------------
Ib_hi1uv    vdd     ib_hi1uv    {ibias}
Il_hi1uv    pos     b_hi1uv     1u
Cp_hi1uv    b_hi1uv     vdd       {cp}
Rp_hi1uv    b_hi1uv     vdd       {rp}
Vz_hi1uv    s_hi1uv     b_hi1uv     DC 0 AC 1
Xhi1uv     b_hi1uv vdd vdd 0 ib_hi1uv g_hi1uv nw_hi1uv s_hi1uv adiode_hi

Ib_hi1ui    vdd     ib_hi1ui    {ibias}
Il_hi1ui    pos     b_hi1ui     1u
Cp_hi1ui    b_hi1ui     vdd       {cp}
Rp_hi1ui    b_hi1ui     vdd       {rp}
Vx_hi1ui    j_hi1ui     s_hi1ui     0
Vy_hi1ui    j_hi1ui     b_hi1ui     0
Iz_hi1ui    0       j_hi1ui     DC 0 AC 1
Xhi1ui     b_hi1ui vdd vdd 0 ib_hi1ui g_hi1ui nw_hi1ui s_hi1ui adiode_hi

Ib_hi10uv   vdd     ib_hi10uv   {ibias}
Il_hi10uv   pos     b_hi10uv    10u
Cp_hi10uv   b_hi10uv    vdd       {cp}
Rp_hi10uv   b_hi10uv    vdd       {rp}
Vz_hi10uv   s_hi10uv    b_hi10uv    DC 0 AC 1
Xhi10uv    b_hi10uv vdd vdd 0 ib_hi10uv g_hi10uv nw_hi10uv s_hi10uv adiode_hi

Ib_hi10ui   vdd     ib_hi10ui   {ibias}
Il_hi10ui   pos     b_hi10ui    10u
Cp_hi10ui   b_hi10ui    vdd       {cp}
Rp_hi10ui   b_hi10ui    vdd       {rp}
Vx_hi10ui   j_hi10ui    s_hi10ui    0
Vy_hi10ui   j_hi10ui    b_hi10ui    0
Iz_hi10ui   0       j_hi10ui    DC 0 AC 1
Xhi10ui    b_hi10ui vdd vdd 0 ib_hi10ui g_hi10ui nw_hi10ui s_hi10ui adiode_hi

Ib_hi45uv   vdd     ib_hi45uv   {ibias}
Il_hi45uv   pos     b_hi45uv    45u
Cp_hi45uv   b_hi45uv    vdd       {cp}
Rp_hi45uv   b_hi45uv    vdd       {rp}
Vz_hi45uv   s_hi45uv    b_hi45uv    DC 0 AC 1
Xhi45uv    b_hi45uv vdd vdd 0 ib_hi45uv g_hi45uv nw_hi45uv s_hi45uv adiode_hi

Ib_hi45ui   vdd     ib_hi45ui   {ibias}
Il_hi45ui   pos     b_hi45ui    45u
Cp_hi45ui   b_hi45ui    vdd       {cp}
Rp_hi45ui   b_hi45ui    vdd       {rp}
Vx_hi45ui   j_hi45ui    s_hi45ui    0
Vy_hi45ui   j_hi45ui    b_hi45ui    0
Iz_hi45ui   0       j_hi45ui    DC 0 AC 1
Xhi45ui    b_hi45ui vdd vdd 0 ib_hi45ui g_hi45ui nw_hi45ui s_hi45ui adiode_hi

* ----------------------------------------------------------------------------
* AC analysis and records
* ----------------------------------------------------------------------------
* The replica stacks of an idle diode float, and the operating point fell
* back to ngspice's transient method at some corners and samples without a
* shunt on every node.  1 TOhm draws at most 1.4 pA.
.options rshunt=1e12

.control
set num_threads=1
op
let drop_lo_1u_mv = -1000*v(b_lo1uv)
let drop_lo_10u_mv = -1000*v(b_lo10uv)
let drop_lo_45u_mv = -1000*v(b_lo45uv)
let drop_hi_1u_mv = 1000*(v(b_hi1uv) - v(vdd))
let drop_hi_10u_mv = 1000*(v(b_hi10uv) - v(vdd))
let drop_hi_45u_mv = 1000*(v(b_hi45uv) - v(vdd))
print drop_lo_1u_mv drop_lo_10u_mv drop_lo_45u_mv drop_hi_1u_mv drop_hi_10u_mv drop_hi_45u_mv
let g_lo_v = v(g_lo1uv)
ac dec 50 1 10meg

let tv = -v(b_lo1uv)/v(s_lo1uv)
let ti = i(vy_lo1ui)/i(vx_lo1ui)
let t_lo_1u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_lo_1u.dat t_lo_1u
let tv = -v(b_lo10uv)/v(s_lo10uv)
let ti = i(vy_lo10ui)/i(vx_lo10ui)
let t_lo_10u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_lo_10u.dat t_lo_10u
let tv = -v(b_lo45uv)/v(s_lo45uv)
let ti = i(vy_lo45ui)/i(vx_lo45ui)
let t_lo_45u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_lo_45u.dat t_lo_45u
let tv = -v(b_hi1uv)/v(s_hi1uv)
let ti = i(vy_hi1ui)/i(vx_hi1ui)
let t_hi_1u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_hi_1u.dat t_hi_1u
let tv = -v(b_hi10uv)/v(s_hi10uv)
let ti = i(vy_hi10ui)/i(vx_hi10ui)
let t_hi_10u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_hi_10u.dat t_hi_10u
let tv = -v(b_hi45uv)/v(s_hi45uv)
let ti = i(vy_hi45ui)/i(vx_hi45ui)
let t_hi_45u = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_hi_45u.dat t_hi_45u
.endc

.end
