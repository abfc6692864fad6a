* ==============================================================================
* tian_two_pole.sp -- two-pole loop of ideal sources
* ==============================================================================

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* T(s) = gm1 r1 gm2 (r2 || rin) / ((1 + s r1 c1) (1 + s (r2 || rin) c2))
* with a dominant pole at 1 kHz and T0 = 5000. The probe sits between the
* driven node a and the input b of the first stage.

.param gm1 = 1m    r1 = 1meg   c1 = 159.1549p
.param gm2 = 1m    r2 = 10k    rin = 10k
.param c2 = 6.3662p

g1    n1  0   b   0   {gm1}
rn1   n1  0   {r1}
cn1   n1  0   {c1}
g2    0   a   n1  0   {gm2}
ra    a   0   {r2}
ca    a   0   {c2}
rb    b   0   {rin}

* ------------------------------------------------------------------------------
* Tian probe
* ------------------------------------------------------------------------------

vi    a   b   dc 0 ac 1
ii    0   a   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
let vx1 = v(a)
let ivi1 = i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let vx2 = v(a)
let ivi2 = i(vi)
let vx1 = ac1.vx1
let ivi1 = ac1.ivi1
wrdata tian_two_0p55.txt vx1 ivi1 vx2 ivi2
.endc
.end
