* dewmix_quad block bench: conversion efficiency and the switches' operating point
* EP/EN are fed by 1 mA DC current sources each with a differential 30.1 GHz current of
* 0.1 mA peak (a stand-in for dewmix_gm); VBQ from a DC source at the plan's value for the
* corner (a stand-in for dewmix_bias). LO 0 dBm a side through 50 ohm and 2 pF DC blocks.
* quad_zt = |v_d at 100 MHz IF over the loads| / |i_d at 30.1 GHz in| (eta x R_L: 2/pi x 340 ohm
* for ideal switching into the nominal loads), from the single-bin DFT of measure/extract.py;
* the IF amplifier is absent here, so the loads alone carry the IF current.
.include cells/dewmix_quad.sp

.param alo={sqrt(8*50*1e-3)}
VCC vcc 0 {vdd}
BVBQ vbq 0 V = 2.64 + 0.25*(vdd-3.135) - 0.001*(temper-27)
IEP ep 0 dc 1m sin(1m 0.05m 30.1e9 0 0 0)
IEN en 0 dc 1m sin(1m 0.05m 30.1e9 0 0 180)
VLOP slp 0 dc 0 sin(0 {alo} 30e9 0 0 90)
VLON sln 0 dc 0 sin(0 {alo} 30e9 0 0 270)
RLOP slp blp 50
RLON sln bln 50
XCLOP blp lop cap_cmim w=36.5u l=36.5u
XCLON bln lon cap_cmim w=36.5u l=36.5u
XDUT vcc 0 ep en lop lon vbq op on dewmix_quad
.control
set wr_singlescale
set wr_vecnames
op
let quad_vep_v = v(ep)
let quad_vce_v = v(op) - v(ep)
let quad_vcb_v = v(op) - v(lop)
print quad_vep_v quad_vce_v quad_vcb_v
tran 0.4p 11n 0.9n 0.4p
* v_d per ampere of the 0.1 mA input i_d
let zt = (v(op) - v(on))/0.1m
wrdata quad.dat zt
shell python3 $ROOT/measure/extract.py tone quad.dat zt --f 100e6 --t0 1e-9 --t1 11e-9 --name quad_zt
.endc
.end
