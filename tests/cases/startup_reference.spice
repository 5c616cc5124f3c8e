* self-biased reference whose start-up device sees 93 % of the supply: it starts at 1.2 V but not at 1.08 V
.subckt reference vdd vss
* beta multiplier, M2 four times wider over Rs, PMOS mirror on top
m1 n1 n1 vss vss nm w=1u l=1u
m2 n2 n1 ns vss nm w=4u l=1u
rs ns vss 70.7k
m3 n2 n2 vdd vdd pm w=2.5u l=1u
m4 n1 n2 vdd vdd pm w=2.5u l=1u
* start-up, which conducts from n2 into n1 while the reference is off and 0.93 vdd exceeds its threshold
ms n2 g n1 vss nsu w=1u l=1u
rg1 vdd g 70meg
rg2 g vss 930meg
c1 n1 vss 100f
c2 n2 vss 100f
c3 ns vss 100f
c4 g vss 10f
rl1 n1 vss 10g
rl2 n2 vdd 10g
.ends reference
.model nm nmos level=1 vto=0.5 kp=100u lambda=0.02
.model nsu nmos level=1 vto=0.56 kp=100u lambda=0.02
.model pm pmos level=1 vto=-0.5 kp=40u lambda=0.02
