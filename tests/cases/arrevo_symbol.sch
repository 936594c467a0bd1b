v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {arrevo_filter.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 -40 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -120 -20 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} -120 20 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -120 40 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=PRE}
C {lab_pin.sym} 120 -40 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 120 -20 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} -120 80 0 0 {name=l11 lab=BW}
