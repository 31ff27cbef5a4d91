Three two-pole loops with known margins for the stability figure tests
* Each loop: inverting gain A0, a pole at 1 kHz and a second pole at f2, with
* 1 MOhm at the return node and 1 Ohm at the driven node.
* loop 1: A0 = 1000, f2 = 1 MHz; loop 2: A0 = 3162.28, f2 = 10 MHz;
* loop 3: A0 = 1000, f2 = 0.5 MHz

Rin1 ret1 0 1meg
E1a a1 0 ret1 0 -1000
R1a a1 b1 1k
C1a b1 0 159.154943n
E1b c1 0 b1 0 1
R1b c1 d1 1k
C1b d1 0 159.154943p
E1c e1 0 d1 0 1
Ro1 e1 fwd1 1
Vtian1 ret1 fwd1 dc 0 ac 1
Itian1 0 ret1 dc 0 ac 0

Rin2 ret2 0 1meg
E2a a2 0 ret2 0 -3162.28
R2a a2 b2 1k
C2a b2 0 159.154943n
E2b c2 0 b2 0 1
R2b c2 d2 1k
C2b d2 0 15.9154943p
E2c e2 0 d2 0 1
Ro2 e2 fwd2 1
Vtian2 ret2 fwd2 dc 0 ac 1
Itian2 0 ret2 dc 0 ac 0

Rin3 ret3 0 1meg
E3a a3 0 ret3 0 -1000
R3a a3 b3 1k
C3a b3 0 159.154943n
E3b c3 0 b3 0 1
R3b c3 d3 1k
C3b d3 0 318.309886p
E3c e3 0 d3 0 1
Ro3 e3 fwd3 1
Vtian3 ret3 fwd3 dc 0 ac 1
Itian3 0 ret3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1g
alter vtian1 acmag=0
alter vtian2 acmag=0
alter vtian3 acmag=0
alter itian1 acmag=1
alter itian2 acmag=1
alter itian3 acmag=1
ac dec 40 10 1g
wrdata tian_three_loops.txt ac1.v(ret1) ac1.i(vtian1) ac2.v(ret1) ac2.i(vtian1) ac1.v(ret2) ac1.i(vtian2) ac2.v(ret2) ac2.i(vtian2) ac1.v(ret3) ac1.i(vtian3) ac2.v(ret3) ac2.i(vtian3)
.endc
.end
