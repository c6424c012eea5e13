sickle headroom bench: op-amp saturation margins and switch resistances
* AZ held, the loop opened by Tian's probe (benches/open_fixture.spice),
* whose DC places OUT at 0.5 V and at 1.3 V (review R3, R4). At each, every
* op-amp device meant to be saturated prints |Vds| - |Vdsat| (mV): the pair
* M1/M2, its cascodes MC1/MC2, mirror M3/M4, tail M5, output M6/M7, and
* Vsg3 - Vsg6 (the procedure's systematic-offset condition; also at VCM). (M8 is Rz, in triode by
* design; MR6, MR8 are diodes.) scripts/post_headroom.py prints the least.
* The VCM buffer's devices print the same margin at the first operating
* point (vcm_margin_*): vcm_headroom_mv is the least.
* Switch resistances (review R1, R2): test copies of the cells, each passing
* 1 uA with both sides at its working level, Ron = dV / 1 uA:
*   S3 (sickle_s3, follower NFET off) with X at the op point of VCM, closed
*   S1 of gain group 1 (sickle_sw1, one unit) with VIN at 0.8, 0.9 and 1.0 V, closed
* Then INP's DC output resistance, rout_inp_ohm: the VCM buffer through SP
* with 100 nA drawn from INP (second review, case 1: the ATB load rule).
* Last, follower mode at VIN 0.8 and 1.0 V: the same margins of M1 to M7
* (margin_f080_*, margin_f100_*); fol_headroom_mv is the least.
* Device parameters are read as @m.<path>[vds]: this bench runs on the
* schematic: signoff/sickle_op.toml (the drawn core's devices are renumbered).
.param paz=1 paze=1 pamp=0 pfol=0 dprobe=0
.include spice/sickle.spice
.include benches/open_fixture.spice
VIN vin 0 dc 0.9
* S3 test copy: its A side is set to the core's VCM after the first op.
VS3A s3a 0 dc 1.15
XT3  s3a s3x en3 0 vdd 0 sickle_s3
IT3  0 s3x dc 1u
VEN3 en3 0 dc {vdd}
* S1 test copies at the VIN extremes and mid-range
VS1A s1a 0 dc 0.8
VS1B s1b 0 dc 0.9
VS1C s1c 0 dc 1.0
XT1A s1a s1ax en3 vdd 0 sickle_sw1
XT1B s1b s1bx en3 vdd 0 sickle_sw1
XT1C s1c s1cx en3 vdd 0 sickle_sw1
IT1A 0 s1ax dc 1u
IT1B 0 s1bx dc 1u
IT1C 0 s1cx dc 1u
* load on INP for its output resistance, off until the last op
ILD inp 0 dc 0
.control
op
let vx0 = v(x)
echo "sickle_note vcm_v = $&vx0"
let dpa = vx0 - 0.5
let dpb = vx0 - 1.3
set dp050 = "$&dpa"
set dp130 = "$&dpb"
* S3 at the core's own VCM
alter vs3a dc = $&vx0
op
let ron_s3 = (v(s3x) - v(s3a)) / 1u
let ron_s1a = (v(s1ax) - v(s1a)) / 1u
let ron_s1b = (v(s1bx) - v(s1b)) / 1u
let ron_s1c = (v(s1cx) - v(s1c)) / 1u
* the systematic-offset condition of the procedure (references, section
* 7-1): M4's drain at M3's, i.e. Vsg3 = Vsg6, OUT at VCM here
let d36 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]))
echo "vsg36_vcm_mv = $&d36"
* the VCM buffer's saturated devices, |Vds| - |Vdsat| (mV)
let mgv = 1000 * (abs(@m.xcore.xb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "vcm_margin_ma1_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xma2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xb.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "vcm_margin_ma2_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xma5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xb.xma5.msky130_fd_pr__nfet_01v8[vdsat]))
echo "vcm_margin_ma5_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xb.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "vcm_margin_mp1_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xb.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "vcm_margin_mp2_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xb.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "vcm_margin_mc3_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xb.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "vcm_margin_mc4_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xb.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "vcm_margin_mn2_mv = $&mgv"
let mgv = 1000 * (abs(@m.xcore.xb.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xb.xmp3.msky130_fd_pr__pfet_01v8[vdsat]))
echo "vcm_margin_mp3_mv = $&mgv"
echo "ron_s3_ohm = $&ron_s3"
echo "ron_s1_080_ohm = $&ron_s1a"
echo "ron_s1_090_ohm = $&ron_s1b"
echo "ron_s1_100_ohm = $&ron_s1c"
alter @vprb[dc] = $dp050
op
echo "out_050 = $&v(out)"
let mg_m1 = 1000 * (abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m2 = 1000 * (abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m3 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m4 = 1000 * (abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m5 = 1000 * (abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mg_m6 = 1000 * (abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m7 = 1000 * (abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_050_m1_mv = $&mg_m1"
echo "margin_050_m2_mv = $&mg_m2"
echo "margin_050_m3_mv = $&mg_m3"
echo "margin_050_m4_mv = $&mg_m4"
echo "margin_050_m5_mv = $&mg_m5"
echo "margin_050_m6_mv = $&mg_m6"
echo "margin_050_m7_mv = $&mg_m7"
let mg_mc1 = 1000 * (abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_mc2 = 1000 * (abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_050_mc1_mv = $&mg_mc1"
echo "margin_050_mc2_mv = $&mg_mc2"
let d36 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]))
echo "vsg36_050_mv = $&d36"
alter @vprb[dc] = $dp130
op
echo "out_130 = $&v(out)"
let mg_m1 = 1000 * (abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m2 = 1000 * (abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m3 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m4 = 1000 * (abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m5 = 1000 * (abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mg_m6 = 1000 * (abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m7 = 1000 * (abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_130_m1_mv = $&mg_m1"
echo "margin_130_m2_mv = $&mg_m2"
echo "margin_130_m3_mv = $&mg_m3"
echo "margin_130_m4_mv = $&mg_m4"
echo "margin_130_m5_mv = $&mg_m5"
echo "margin_130_m6_mv = $&mg_m6"
echo "margin_130_m7_mv = $&mg_m7"
let mg_mc1 = 1000 * (abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_mc2 = 1000 * (abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_130_mc1_mv = $&mg_mc1"
echo "margin_130_mc2_mv = $&mg_mc2"
let d36 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]))
echo "vsg36_130_mv = $&d36"
* INP's DC output resistance (the VCM buffer through SP), with 100 nA drawn
* from INP: the tester's ATB load moves INP by this times its current
* (second review, case 1)
alter @vprb[dc] = 0
op
let vinp0 = v(inp)
set vinp0s = "$&vinp0"
alter ild dc = 100n
op
let rout = ($vinp0s - v(inp)) / 100n
echo "rout_inp_ohm = $&rout"
* Follower placements (review R3, fresh review F6): FOL high (SP puts VIN
* on INP, S3's follower NFET on), AZ and AZE held, the loop closed through
* the probe, nothing drawn from INP; VIN at 0.8 and 1.0 V, so OUT = VIN + Vos
alter ild dc = 0
alter @vprb[dc] = 0
let vddv = v(vdd)
alter vfol dc = $&vddv
alter vin dc = 0.8
op
echo "fol_out_080_v = $&v(out)"
echo "fol_inp_080_v = $&v(inp)"
let mg_m1 = 1000 * (abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m2 = 1000 * (abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m3 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m4 = 1000 * (abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m5 = 1000 * (abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mg_m6 = 1000 * (abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m7 = 1000 * (abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_f080_m1_mv = $&mg_m1"
echo "margin_f080_m2_mv = $&mg_m2"
echo "margin_f080_m3_mv = $&mg_m3"
echo "margin_f080_m4_mv = $&mg_m4"
echo "margin_f080_m5_mv = $&mg_m5"
echo "margin_f080_m6_mv = $&mg_m6"
echo "margin_f080_m7_mv = $&mg_m7"
let mg_mc1 = 1000 * (abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_mc2 = 1000 * (abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_f080_mc1_mv = $&mg_mc1"
echo "margin_f080_mc2_mv = $&mg_mc2"
alter vin dc = 1.0
op
echo "fol_out_100_v = $&v(out)"
echo "fol_inp_100_v = $&v(inp)"
let mg_m1 = 1000 * (abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m2 = 1000 * (abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_m3 = 1000 * (abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m4 = 1000 * (abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m5 = 1000 * (abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mg_m6 = 1000 * (abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mg_m7 = 1000 * (abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xa.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_f100_m1_mv = $&mg_m1"
echo "margin_f100_m2_mv = $&mg_m2"
echo "margin_f100_m3_mv = $&mg_m3"
echo "margin_f100_m4_mv = $&mg_m4"
echo "margin_f100_m5_mv = $&mg_m5"
echo "margin_f100_m6_mv = $&mg_m6"
echo "margin_f100_m7_mv = $&mg_m7"
let mg_mc1 = 1000 * (abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mg_mc2 = 1000 * (abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xa.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_f100_mc1_mv = $&mg_mc1"
echo "margin_f100_mc2_mv = $&mg_mc2"
echo sickle_bench_done
.endc
.end
