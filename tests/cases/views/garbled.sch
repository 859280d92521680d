v {xschem version=3.4.7 file_version=1.2}
G {}
C {sg13g2_pr/npn13G2.sym 0 0 0 0 {name=QKAIP model=npn13G2
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IIP
this line is not xschem
