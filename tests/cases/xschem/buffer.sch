v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opamp10.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -120 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=in}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=out}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=out}
C {lab_pin.sym} -100 60 0 0 {name=l6 lab=ibias}
C {vsource.sym} 300 0 0 0 {name=VSUPPLY value=2.5}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=0}
C {vsource.sym} 400 0 0 0 {name=VIN value=1.25}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=0}
C {isource.sym} 500 0 0 0 {name=IREF value=20u}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=0}
C {capa.sym} 600 0 0 0 {name=CLOAD value=10p}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=0}
