Toy loop with a known loop gain for the Tian probe test
* inverting gain of 1000 with a 159 kHz pole, 10k out into 1meg || 1.5p
Rin ret 0 1meg
Cin ret 0 1p
E1 e 0 ret 0 -1000
R1 e p 1k
C1 p 0 1n
E2 q 0 p 0 1
Ro q fwd 10k
Cl fwd 0 0.5p
Vtian ret fwd dc 0 ac 1
Itian 0 ret dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata tian_toy.dat ac1.v(ret) ac1.i(vtian) ac2.v(ret) ac2.i(vtian)
.endc
.end
