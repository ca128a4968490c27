* ECRL truth-table bench: sum on sky130 tt 27 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vpk=1.8
.subckt ecrl_drv pc vss a ab out outb
XP1 out outb pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XP2 outb out pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN1 out ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN2 outb a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends ecrl_drv

.subckt dut pc vss a ab b bb c cb co cob out outb
XP1 out outb pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XP2 outb out pc pc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN1 out ab out_x1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN2 out_x1 bb out_x2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN3 out_x2 cb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN4 out co out_x6 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN5 out_x6 ab vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN6 out_x6 bb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN7 out_x6 cb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN8 outb a outb_x11 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN9 outb_x11 b outb_x12 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN10 outb_x12 c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN11 outb cob outb_x16 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN12 outb_x16 a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN13 outb_x16 b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XN14 outb_x16 c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends dut

Vpc1 pc1 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -90)
Vpc2 pc2 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -180)
Vpc3 pc3 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -270)
Vpc4 pc4 0 SIN({vpk/2} {vpk/2} 1.356e+07 0 0 -360)
Vd_a d_a 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 0 2.02802e-07 0 2.02803e-07 0 2.76549e-07 0 2.7655e-07 0 3.50295e-07 0 3.50296e-07 0 4.24041e-07 0 4.24042e-07 0 4.97788e-07 0 4.97789e-07 0 5.71534e-07 0 5.71535e-07 0 6.4528e-07 0 6.45281e-07 1 7.19027e-07 1 7.19028e-07 1 7.92773e-07 1 7.92774e-07 1 8.66519e-07 1 8.6652e-07 1 9.40265e-07 1 9.40266e-07 1 1.01401e-06 1 1.01401e-06 1 1.08776e-06 1 1.08776e-06 1 1.1615e-06 1 1.16151e-06 1 1.23525e-06 1 1.23525e-06 1 1.309e-06 1 1.309e-06 1 1.38274e-06 1 1.38274e-06 1 1.45649e-06 1 1.45649e-06 1 1.53024e-06 1 1.53024e-06 1 1.60398e-06 1 1.60398e-06 1 1.67773e-06 1 1.67773e-06 1 1.75147e-06 1 1.75148e-06 1 1.82522e-06 1 1.82522e-06 0 1.89897e-06 0 1.89897e-06 0 1.97271e-06 0 1.97271e-06 0 2.04646e-06 0 2.04646e-06 0 2.12021e-06 0 2.12021e-06 0 2.19395e-06 0 2.19395e-06 0 2.2677e-06 0 2.2677e-06 0 2.34145e-06 0 2.34145e-06 0 2.41519e-06 0)
Bs_a s_a 0 V=v(pc4)*v(d_a)
Bs_ab s_ab 0 V=v(pc4)*(1-v(d_a))
Xdrv_a pc1 0 s_a s_ab a ab ecrl_drv
Vd_b d_b 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 0 2.02802e-07 0 2.02803e-07 0 2.76549e-07 0 2.7655e-07 0 3.50295e-07 0 3.50296e-07 1 4.24041e-07 1 4.24042e-07 1 4.97788e-07 1 4.97789e-07 1 5.71534e-07 1 5.71535e-07 1 6.4528e-07 1 6.45281e-07 0 7.19027e-07 0 7.19028e-07 0 7.92773e-07 0 7.92774e-07 0 8.66519e-07 0 8.6652e-07 0 9.40265e-07 0 9.40266e-07 1 1.01401e-06 1 1.01401e-06 1 1.08776e-06 1 1.08776e-06 1 1.1615e-06 1 1.16151e-06 1 1.23525e-06 1 1.23525e-06 1 1.309e-06 1 1.309e-06 1 1.38274e-06 1 1.38274e-06 1 1.45649e-06 1 1.45649e-06 1 1.53024e-06 1 1.53024e-06 0 1.60398e-06 0 1.60398e-06 0 1.67773e-06 0 1.67773e-06 0 1.75147e-06 0 1.75148e-06 0 1.82522e-06 0 1.82522e-06 1 1.89897e-06 1 1.89897e-06 1 1.97271e-06 1 1.97271e-06 1 2.04646e-06 1 2.04646e-06 1 2.12021e-06 1 2.12021e-06 0 2.19395e-06 0 2.19395e-06 0 2.2677e-06 0 2.2677e-06 0 2.34145e-06 0 2.34145e-06 0 2.41519e-06 0)
Bs_b s_b 0 V=v(pc4)*v(d_b)
Bs_bb s_bb 0 V=v(pc4)*(1-v(d_b))
Xdrv_b pc1 0 s_b s_bb b bb ecrl_drv
Vd_c d_c 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 0 2.02802e-07 0 2.02803e-07 1 2.76549e-07 1 2.7655e-07 1 3.50295e-07 1 3.50296e-07 0 4.24041e-07 0 4.24042e-07 0 4.97788e-07 0 4.97789e-07 1 5.71534e-07 1 5.71535e-07 1 6.4528e-07 1 6.45281e-07 0 7.19027e-07 0 7.19028e-07 0 7.92773e-07 0 7.92774e-07 1 8.66519e-07 1 8.6652e-07 1 9.40265e-07 1 9.40266e-07 0 1.01401e-06 0 1.01401e-06 0 1.08776e-06 0 1.08776e-06 1 1.1615e-06 1 1.16151e-06 1 1.23525e-06 1 1.23525e-06 1 1.309e-06 1 1.309e-06 1 1.38274e-06 1 1.38274e-06 0 1.45649e-06 0 1.45649e-06 0 1.53024e-06 0 1.53024e-06 1 1.60398e-06 1 1.60398e-06 1 1.67773e-06 1 1.67773e-06 0 1.75147e-06 0 1.75148e-06 0 1.82522e-06 0 1.82522e-06 1 1.89897e-06 1 1.89897e-06 1 1.97271e-06 1 1.97271e-06 0 2.04646e-06 0 2.04646e-06 0 2.12021e-06 0 2.12021e-06 1 2.19395e-06 1 2.19395e-06 1 2.2677e-06 1 2.2677e-06 0 2.34145e-06 0 2.34145e-06 0 2.41519e-06 0)
Bs_c s_c 0 V=v(pc4)*v(d_c)
Bs_cb s_cb 0 V=v(pc4)*(1-v(d_c))
Xdrv_c pc1 0 s_c s_cb c cb ecrl_drv
Vd_co d_co 0 PWL(0 0 1e-12 1 5.53097e-08 1 5.53107e-08 0 1.29056e-07 0 1.29057e-07 1 2.02802e-07 1 2.02803e-07 0 2.76549e-07 0 2.7655e-07 1 3.50295e-07 1 3.50296e-07 0 4.24041e-07 0 4.24042e-07 1 4.97788e-07 1 4.97789e-07 0 5.71534e-07 0 5.71535e-07 1 6.4528e-07 1 6.45281e-07 0 7.19027e-07 0 7.19028e-07 1 7.92773e-07 1 7.92774e-07 0 8.66519e-07 0 8.6652e-07 1 9.40265e-07 1 9.40266e-07 0 1.01401e-06 0 1.01401e-06 1 1.08776e-06 1 1.08776e-06 0 1.1615e-06 0 1.16151e-06 1 1.23525e-06 1 1.23525e-06 1 1.309e-06 1 1.309e-06 0 1.38274e-06 0 1.38274e-06 1 1.45649e-06 1 1.45649e-06 0 1.53024e-06 0 1.53024e-06 1 1.60398e-06 1 1.60398e-06 0 1.67773e-06 0 1.67773e-06 1 1.75147e-06 1 1.75148e-06 0 1.82522e-06 0 1.82522e-06 1 1.89897e-06 1 1.89897e-06 0 1.97271e-06 0 1.97271e-06 1 2.04646e-06 1 2.04646e-06 0 2.12021e-06 0 2.12021e-06 1 2.19395e-06 1 2.19395e-06 0 2.2677e-06 0 2.2677e-06 1 2.34145e-06 1 2.34145e-06 0 2.41519e-06 0)
Bs_co s_co 0 V=v(pc4)*v(d_co)
Bs_cob s_cob 0 V=v(pc4)*(1-v(d_co))
Xdrv_co pc1 0 s_co s_cob co cob ecrl_drv
Vm_pc pc2 dut_pc 0
Vm_vss 0 dut_vss 0
Vm_a a dut_a 0
Vm_ab ab dut_ab 0
Vm_b b dut_b 0
Vm_bb bb dut_bb 0
Vm_c c dut_c 0
Vm_cb cb dut_cb 0
Vm_co co dut_co 0
Vm_cob cob dut_cob 0
Vm_out out dut_out 0
Vm_outb outb dut_outb 0
Xdut dut_pc dut_vss dut_a dut_ab dut_b dut_bb dut_c dut_cb dut_co dut_cob dut_out dut_outb dut
Xld pc3 0 out outb lo lob ecrl_drv
.tran 3.68732e-10 2.43363e-06 0 3.68732e-10 uic
.control
run
let p2 = -v(pc2)*i(Vpc2)
let pd = v(dut_pc)*i(Vm_pc) + v(dut_vss)*i(Vm_vss) + v(dut_a)*i(Vm_a) + v(dut_ab)*i(Vm_ab) + v(dut_b)*i(Vm_b) + v(dut_bb)*i(Vm_bb) + v(dut_c)*i(Vm_c) + v(dut_cb)*i(Vm_cb) + v(dut_co)*i(Vm_co) + v(dut_cob)*i(Vm_cob) + v(dut_out)*i(Vm_out) + v(dut_outb)*i(Vm_outb)
meas tran e_0 integ pd from=7.37463e-08 to=2.43363e-06
meas tran epc_0 integ p2 from=7.37463e-08 to=2.43363e-06
meas tran h_0_1 min v(outb) from=1.24447e-07 to=1.33665e-07
meas tran l_0_1 max v(out) from=1.24447e-07 to=1.33665e-07
meas tran h_0_2 min v(outb) from=1.98193e-07 to=2.07412e-07
meas tran l_0_2 max v(out) from=1.98193e-07 to=2.07412e-07
meas tran h_0_3 min v(out) from=2.7194e-07 to=2.81158e-07
meas tran l_0_3 max v(outb) from=2.7194e-07 to=2.81158e-07
meas tran h_0_4 min v(outb) from=3.45686e-07 to=3.54904e-07
meas tran l_0_4 max v(out) from=3.45686e-07 to=3.54904e-07
meas tran h_0_5 min v(out) from=4.19432e-07 to=4.2865e-07
meas tran l_0_5 max v(outb) from=4.19432e-07 to=4.2865e-07
meas tran h_0_6 min v(outb) from=4.93178e-07 to=5.02397e-07
meas tran l_0_6 max v(out) from=4.93178e-07 to=5.02397e-07
meas tran h_0_7 min v(out) from=5.66925e-07 to=5.76143e-07
meas tran l_0_7 max v(outb) from=5.66925e-07 to=5.76143e-07
meas tran h_0_8 min v(outb) from=6.40671e-07 to=6.49889e-07
meas tran l_0_8 max v(out) from=6.40671e-07 to=6.49889e-07
meas tran h_0_9 min v(out) from=7.14417e-07 to=7.23636e-07
meas tran l_0_9 max v(outb) from=7.14417e-07 to=7.23636e-07
meas tran h_0_10 min v(outb) from=7.88164e-07 to=7.97382e-07
meas tran l_0_10 max v(out) from=7.88164e-07 to=7.97382e-07
meas tran h_0_11 min v(out) from=8.6191e-07 to=8.71128e-07
meas tran l_0_11 max v(outb) from=8.6191e-07 to=8.71128e-07
meas tran h_0_12 min v(outb) from=9.35656e-07 to=9.44875e-07
meas tran l_0_12 max v(out) from=9.35656e-07 to=9.44875e-07
meas tran h_0_13 min v(out) from=1.0094e-06 to=1.01862e-06
meas tran l_0_13 max v(outb) from=1.0094e-06 to=1.01862e-06
meas tran h_0_14 min v(outb) from=1.08315e-06 to=1.09237e-06
meas tran l_0_14 max v(out) from=1.08315e-06 to=1.09237e-06
meas tran h_0_15 min v(out) from=1.1569e-06 to=1.16611e-06
meas tran l_0_15 max v(outb) from=1.1569e-06 to=1.16611e-06
meas tran h_0_16 min v(out) from=1.23064e-06 to=1.23986e-06
meas tran l_0_16 max v(outb) from=1.23064e-06 to=1.23986e-06
meas tran h_0_17 min v(out) from=1.30439e-06 to=1.31361e-06
meas tran l_0_17 max v(outb) from=1.30439e-06 to=1.31361e-06
meas tran h_0_18 min v(out) from=1.37813e-06 to=1.38735e-06
meas tran l_0_18 max v(outb) from=1.37813e-06 to=1.38735e-06
meas tran h_0_19 min v(outb) from=1.45188e-06 to=1.4611e-06
meas tran l_0_19 max v(out) from=1.45188e-06 to=1.4611e-06
meas tran h_0_20 min v(out) from=1.52563e-06 to=1.53485e-06
meas tran l_0_20 max v(outb) from=1.52563e-06 to=1.53485e-06
meas tran h_0_21 min v(outb) from=1.59937e-06 to=1.60859e-06
meas tran l_0_21 max v(out) from=1.59937e-06 to=1.60859e-06
meas tran h_0_22 min v(out) from=1.67312e-06 to=1.68234e-06
meas tran l_0_22 max v(outb) from=1.67312e-06 to=1.68234e-06
meas tran h_0_23 min v(outb) from=1.74687e-06 to=1.75608e-06
meas tran l_0_23 max v(out) from=1.74687e-06 to=1.75608e-06
meas tran h_0_24 min v(out) from=1.82061e-06 to=1.82983e-06
meas tran l_0_24 max v(outb) from=1.82061e-06 to=1.82983e-06
meas tran h_0_25 min v(outb) from=1.89436e-06 to=1.90358e-06
meas tran l_0_25 max v(out) from=1.89436e-06 to=1.90358e-06
meas tran h_0_26 min v(out) from=1.9681e-06 to=1.97732e-06
meas tran l_0_26 max v(outb) from=1.9681e-06 to=1.97732e-06
meas tran h_0_27 min v(outb) from=2.04185e-06 to=2.05107e-06
meas tran l_0_27 max v(out) from=2.04185e-06 to=2.05107e-06
meas tran h_0_28 min v(out) from=2.1156e-06 to=2.12482e-06
meas tran l_0_28 max v(outb) from=2.1156e-06 to=2.12482e-06
meas tran h_0_29 min v(outb) from=2.18934e-06 to=2.19856e-06
meas tran l_0_29 max v(out) from=2.18934e-06 to=2.19856e-06
meas tran h_0_30 min v(out) from=2.26309e-06 to=2.27231e-06
meas tran l_0_30 max v(outb) from=2.26309e-06 to=2.27231e-06
meas tran h_0_31 min v(outb) from=2.33684e-06 to=2.34605e-06
meas tran l_0_31 max v(out) from=2.33684e-06 to=2.34605e-06
meas tran h_0_32 min v(outb) from=2.41058e-06 to=2.4198e-06
meas tran l_0_32 max v(out) from=2.41058e-06 to=2.4198e-06
.endc
.end
