* column line, 1 pF bench RC ladder

* Metal wire resistance (the kit has no metal resistor device), kit parasitic capacitance
.subckt column_line near far vss
* Leakage of the array's other pixels, about 7 nA. It also keeps the follower conducting while the
* load is powered down, where the simulator otherwise loses its timestep.
rleakage far vss 100meg
r1 near n1 200
x1 n1 vss cparasitic c=250f
r2 n1 n2 200
x2 n2 vss cparasitic c=250f
r3 n2 n3 200
x3 n3 vss cparasitic c=250f
r4 n3 far 200
x4 far vss cparasitic c=250f
.ends column_line
