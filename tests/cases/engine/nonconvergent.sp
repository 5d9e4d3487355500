* A deck that cannot converge (a 1 kV step through two ideal-law diodes into 1 aF): for the engine test.
V1 a 0 PULSE(0 1000 1n 1e-18 1e-18 1n 2n)
D1 a b dmod
D2 b 0 dmod
C1 b 0 1e-18
.model dmod D(IS=1e-30 N=0.01 RS=0)
.option itl4=3
.control
tran 1p 10n
.endc
.end
