* ECRL buffer ring, sg13g2: four dual-rail ECRL buffers (Panda, Investigating the Tolerance of Wirelessly
* Powered Charge-Recycling Logic to Power-Clock Phase Difference Deviations, section 2.2.1, Fig. 2.3)
* on PC1..PC4, stage 4 fed back to stage 1 with the rails swapped, so the data inverts
* every cycle: each gate switches on every evaluation (worst-case activity) and no input is ideal.
* A 1 ns current kick breaks the start-up symmetry. 5 fF load per rail (the same thesis,
* sections 3.1.1.4 and 3.1.3.4: 5 fF on each output node).
.subckt ecrlbuf pc in inb out outb
* cross-coupled PMOS from the power clock
XP1 out outb pc pc sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP2 outb out pc pc sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* pull-downs: in high pulls outb low, so out follows the clock (buffer)
XN1 outb in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 out inb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
C1 out 0 5f
C2 outb 0 5f
.ends
X1 pc1 a4b a4 a1 a1b ecrlbuf
X2 pc2 a1 a1b a2 a2b ecrlbuf
X3 pc3 a2 a2b a3 a3b ecrlbuf
X4 pc4 a3 a3b a4 a4b ecrlbuf
Ikick 0 a4 PULSE(0 20u 0 0.1n 0.1n 1n 1)
