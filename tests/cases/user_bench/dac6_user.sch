v {xschem version=3.4.5 file_version=1.2
* A designer's own bench, drawn as a user would in a folder of their own: the committed
* wl_dac6.sym at code 41 (b = 101001) with 8 uA into `in`, out and dump held at 0.35 V.
* It measures the current out of `out` (expected 41/64 x 8 uA = 5.125 uA) and prints
* iout_ua = value. Models as the kit's own test benches load them (.lib cornerMOSlv.lib).
}
G {}
K {}
V {}
S {}
E {}
C {wl_dac6.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 180 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -160 -60 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} -160 20 0 0 {name=l4 sig_type=std_logic lab=b[5:0]}
C {lab_pin.sym} 160 -60 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 20 0 1 {name=l6 sig_type=std_logic lab=dump}
C {vsource.sym} -600 -300 0 0 {name=Vdd value=1.2 savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -270 0 0 {name=l8 lab=GND}
C {isource.sym} -400 -300 2 0 {name=Iin value=8u}
C {lab_pin.sym} -400 -330 0 0 {name=l9 sig_type=std_logic lab=in}
C {gnd.sym} -400 -270 0 0 {name=l10 lab=GND}
C {vsource.sym} -600 300 0 0 {name=Vb5 value=1.2 savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=l11 sig_type=std_logic lab=b[5]}
C {gnd.sym} -600 330 0 0 {name=l12 lab=GND}
C {vsource.sym} -500 300 0 0 {name=Vb4 value=0 savecurrent=false}
C {lab_pin.sym} -500 270 0 0 {name=l13 sig_type=std_logic lab=b[4]}
C {gnd.sym} -500 330 0 0 {name=l14 lab=GND}
C {vsource.sym} -400 300 0 0 {name=Vb3 value=1.2 savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l15 sig_type=std_logic lab=b[3]}
C {gnd.sym} -400 330 0 0 {name=l16 lab=GND}
C {vsource.sym} -300 300 0 0 {name=Vb2 value=0 savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l17 sig_type=std_logic lab=b[2]}
C {gnd.sym} -300 330 0 0 {name=l18 lab=GND}
C {vsource.sym} -200 300 0 0 {name=Vb1 value=0 savecurrent=false}
C {lab_pin.sym} -200 270 0 0 {name=l19 sig_type=std_logic lab=b[1]}
C {gnd.sym} -200 330 0 0 {name=l20 lab=GND}
C {vsource.sym} -100 300 0 0 {name=Vb0 value=1.2 savecurrent=false}
C {lab_pin.sym} -100 270 0 0 {name=l21 sig_type=std_logic lab=b[0]}
C {gnd.sym} -100 330 0 0 {name=l22 lab=GND}
C {vsource.sym} 500 0 0 0 {name=Vref value=0.35 savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l23 sig_type=std_logic lab=vref}
C {gnd.sym} 500 30 0 0 {name=l24 lab=GND}
C {ammeter.sym} 350 -200 0 0 {name=Vout savecurrent=false}
C {lab_pin.sym} 350 -230 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 350 -170 0 0 {name=l26 sig_type=std_logic lab=vref}
C {ammeter.sym} 350 100 0 0 {name=Vdump savecurrent=false}
C {lab_pin.sym} 350 70 0 0 {name=l27 sig_type=std_logic lab=dump}
C {lab_pin.sym} 350 130 0 0 {name=l28 sig_type=std_logic lab=vref}
C {code_shown.sym} -600 450 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
"}
C {code_shown.sym} -200 450 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
let iout_ua = i(vout) * 1e6
echo iout_ua = $&iout_ua
.endc
"}
