* ECRL truth-table bench: nand on sky130 tt 27 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vpk=1.8
.subckt ecrl_drv pc vss a ab out outb
XP1 out outb pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XP2 outb out pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN1 out ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN2 outb a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends ecrl_drv

.subckt dut pc vss a ab b bb out outb
XP1 out outb pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XP2 outb out pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN1 out a out_x1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN2 out_x1 b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN3 outb ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN4 outb bb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends dut

Vpc1 pc1 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -90)
Vpc2 pc2 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -180)
Vpc3 pc3 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -270)
Vpc4 pc4 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -360)
Vd_a d_a 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 0 2.02802e-07 0 2.02803e-07 1 2.76549e-07 1 2.7655e-07 1 3.50295e-07 1 3.50296e-07 1 4.24041e-07 1 4.24042e-07 1 4.97788e-07 1 4.97789e-07 0 5.71534e-07 0 5.71535e-07 0 6.4528e-07 0)
Bs_a s_a 0 V=v(pc4)*v(d_a)
Bs_ab s_ab 0 V=v(pc4)*(1-v(d_a))
Xdrv_a pc1 0 s_a s_ab a ab ecrl_drv
Vd_b d_b 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 1 2.02802e-07 1 2.02803e-07 0 2.76549e-07 0 2.7655e-07 1 3.50295e-07 1 3.50296e-07 1 4.24041e-07 1 4.24042e-07 0 4.97788e-07 0 4.97789e-07 1 5.71534e-07 1 5.71535e-07 0 6.4528e-07 0)
Bs_b s_b 0 V=v(pc4)*v(d_b)
Bs_bb s_bb 0 V=v(pc4)*(1-v(d_b))
Xdrv_b pc1 0 s_b s_bb b bb ecrl_drv
Vm_pc pc2 dut_pc 0
Vm_vss 0 dut_vss 0
Vm_a a dut_a 0
Vm_ab ab dut_ab 0
Vm_b b dut_b 0
Vm_bb bb dut_bb 0
Vm_out out dut_out 0
Vm_outb outb dut_outb 0
Xdut dut_pc dut_vss dut_a dut_ab dut_b dut_bb dut_out dut_outb dut
Xld pc3 0 out outb lo lob ecrl_drv
.tran 3.68732e-10 6.63717e-07 0 3.68732e-10 uic
.control
run
let p2 = -v(pc2)*i(Vpc2)
let pd = v(dut_pc)*i(Vm_pc) + v(dut_vss)*i(Vm_vss) + v(dut_a)*i(Vm_a) + v(dut_ab)*i(Vm_ab) + v(dut_b)*i(Vm_b) + v(dut_bb)*i(Vm_bb) + v(dut_out)*i(Vm_out) + v(dut_outb)*i(Vm_outb)
meas tran e_0 integ pd from=7.37463e-08 to=6.63717e-07
meas tran epc_0 integ p2 from=7.37463e-08 to=6.63717e-07
meas tran h_0_1 min v(out) from=1.24447e-07 to=1.33665e-07
meas tran l_0_1 max v(outb) from=1.24447e-07 to=1.33665e-07
meas tran h_0_2 min v(out) from=1.98193e-07 to=2.07412e-07
meas tran l_0_2 max v(outb) from=1.98193e-07 to=2.07412e-07
meas tran h_0_3 min v(out) from=2.7194e-07 to=2.81158e-07
meas tran l_0_3 max v(outb) from=2.7194e-07 to=2.81158e-07
meas tran h_0_4 min v(outb) from=3.45686e-07 to=3.54904e-07
meas tran l_0_4 max v(out) from=3.45686e-07 to=3.54904e-07
meas tran h_0_5 min v(outb) from=4.19432e-07 to=4.2865e-07
meas tran l_0_5 max v(out) from=4.19432e-07 to=4.2865e-07
meas tran h_0_6 min v(out) from=4.93178e-07 to=5.02397e-07
meas tran l_0_6 max v(outb) from=4.93178e-07 to=5.02397e-07
meas tran h_0_7 min v(out) from=5.66925e-07 to=5.76143e-07
meas tran l_0_7 max v(outb) from=5.66925e-07 to=5.76143e-07
meas tran h_0_8 min v(out) from=6.40671e-07 to=6.49889e-07
meas tran l_0_8 max v(outb) from=6.40671e-07 to=6.49889e-07
.endc
.end
