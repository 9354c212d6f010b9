v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VPUMP}
C {opin.sym} 2460 100 0 0 {name=p2 lab=VOUT}
C {iopin.sym} 0 200 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 30 0 0 {name=CRES1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 30 0 0 {name=CRES2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=RF w=2e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 130 0 0 {name=CF1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 130 0 0 {name=CF2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 130 0 0 {name=CF3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 130 0 0 {name=CF4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 130 0 0 {name=CF5 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 130 0 0 {name=CF6 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 130 0 0 {name=CF7 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 130 0 0 {name=CF8 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 350 0 0 {name=CF9 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=CF10 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 350 0 0 {name=CF11 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 350 0 0 {name=CF12 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 350 0 0 {name=CF13 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 350 0 0 {name=CF14 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 350 0 0 {name=CF15 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 350 0 0 {name=CF16 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 570 0 0 {name=CF17 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 570 0 0 {name=CF18 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 570 0 0 {name=CF19 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 570 0 0 {name=CF20 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 570 0 0 {name=CF21 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 570 0 0 {name=CF22 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 570 0 0 {name=CF23 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 570 0 0 {name=CF24 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
N 0 0 200 0 {}
N 200 0 400 0 {}
N 400 0 600 0 {}
N 200 0 200 0 {}
N 400 0 400 0 {}
N 200 60 200 200 {}
N 400 60 400 200 {}
N 600 60 600 100 {}
T {2 pF units, 4 pF in all} 200 230 0 0 0.2 0.2 {}
T {about 600 ohm} 640 -30 0 0 0.2 0.2 {}
N 800 160 800 200 {}
N 1000 160 1000 200 {}
N 1200 160 1200 200 {}
N 1400 160 1400 200 {}
N 1600 160 1600 200 {}
N 1800 160 1800 200 {}
N 2000 160 2000 200 {}
N 2200 160 2200 200 {}
N 800 380 800 420 {}
N 1000 380 1000 420 {}
N 1200 380 1200 420 {}
N 1400 380 1400 420 {}
N 1600 380 1600 420 {}
N 1800 380 1800 420 {}
N 2000 380 2000 420 {}
N 2200 380 2200 420 {}
N 800 600 800 640 {}
N 1000 600 1000 640 {}
N 1200 600 1200 640 {}
N 1400 600 1400 640 {}
N 1600 600 1600 640 {}
N 1800 600 1800 640 {}
N 2000 600 2000 640 {}
N 2200 600 2200 640 {}
N 600 100 800 100 {}
N 800 100 1000 100 {}
N 1000 100 1200 100 {}
N 1200 100 1400 100 {}
N 1400 100 1600 100 {}
N 1600 100 1800 100 {}
N 1800 100 2000 100 {}
N 2000 100 2200 100 {}
N 2200 100 2300 100 {}
N 800 130 800 100 {}
N 1000 130 1000 100 {}
N 1200 130 1200 100 {}
N 1400 130 1400 100 {}
N 1600 130 1600 100 {}
N 1800 130 1800 100 {}
N 2000 130 2000 100 {}
N 2200 130 2200 100 {}
N 800 320 800 320 {}
N 800 320 1000 320 {}
N 1000 320 1200 320 {}
N 1200 320 1400 320 {}
N 1400 320 1600 320 {}
N 1600 320 1800 320 {}
N 1800 320 2000 320 {}
N 2000 320 2200 320 {}
N 2200 320 2300 320 {}
N 800 350 800 320 {}
N 1000 350 1000 320 {}
N 1200 350 1200 320 {}
N 1400 350 1400 320 {}
N 1600 350 1600 320 {}
N 1800 350 1800 320 {}
N 2000 350 2000 320 {}
N 2200 350 2200 320 {}
N 720 420 800 420 {}
N 800 420 1000 420 {}
N 1000 420 1200 420 {}
N 1200 420 1400 420 {}
N 1400 420 1600 420 {}
N 1600 420 1800 420 {}
N 1800 420 2000 420 {}
N 2000 420 2200 420 {}
C {lab_pin.sym} 720 420 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 800 540 800 540 {}
N 800 540 1000 540 {}
N 1000 540 1200 540 {}
N 1200 540 1400 540 {}
N 1400 540 1600 540 {}
N 1600 540 1800 540 {}
N 1800 540 2000 540 {}
N 2000 540 2200 540 {}
N 2200 540 2300 540 {}
N 800 570 800 540 {}
N 1000 570 1000 540 {}
N 1200 570 1200 540 {}
N 1400 570 1400 540 {}
N 1600 570 1600 540 {}
N 1800 570 1800 540 {}
N 2000 570 2000 540 {}
N 2200 570 2200 540 {}
N 720 640 800 640 {}
N 800 640 1000 640 {}
N 1000 640 1200 640 {}
N 1200 640 1400 640 {}
N 1400 640 1600 640 {}
N 1600 640 1800 640 {}
N 1800 640 2000 640 {}
N 2000 640 2200 640 {}
C {lab_pin.sym} 720 640 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 0 200 200 200 {}
N 200 200 400 200 {}
N 400 200 800 200 {}
N 800 200 1000 200 {}
N 1000 200 1200 200 {}
N 1200 200 1400 200 {}
N 1400 200 1600 200 {}
N 1600 200 1800 200 {}
N 1800 200 2000 200 {}
N 2000 200 2200 200 {}
N 2300 100 2300 320 {}
N 2300 320 2300 540 {}
N 2300 100 2460 100 {}
T {2.5 pF units, 60 pF in all} 800 680 0 0 0.2 0.2 {}
T {Output RC filter} 0 -120 0 0 0.3 0.3 {}
