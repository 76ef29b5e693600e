v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tumrin.sym} 0 0 0 0 {name=xip}
C {lab_pin.sym} -120 -90 0 0 {name=p1 sig_type=std_logic lab=n_VDD}
C {lab_pin.sym} -120 -70 0 0 {name=p2 sig_type=std_logic lab=n_VSS}
C {lab_pin.sym} -120 -40 0 0 {name=p3 sig_type=std_logic lab=n_CKP}
C {lab_pin.sym} -120 -20 0 0 {name=p4 sig_type=std_logic lab=n_CKN}
C {lab_pin.sym} -120 10 0 0 {name=p5 sig_type=std_logic lab=n_EN}
C {lab_pin.sym} -120 50 0 0 {name=p6 sig_type=std_logic lab=n_T2}
C {lab_pin.sym} -120 70 0 0 {name=p7 sig_type=std_logic lab=n_T1}
C {lab_pin.sym} -120 90 0 0 {name=p8 sig_type=std_logic lab=n_T0}
C {lab_pin.sym} 120 -40 0 1 {name=p9 sig_type=std_logic lab=n_P1}
C {lab_pin.sym} 120 0 0 1 {name=p10 sig_type=std_logic lab=n_P2}
C {lab_pin.sym} 120 40 0 1 {name=p11 sig_type=std_logic lab=n_P3}
