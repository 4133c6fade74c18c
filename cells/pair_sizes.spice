* pair_sizes differential pairs at the ends of their ranges and at odd multiples of 5 nm

.subckt pair_sizes GA0 DA0 S0 DB0 GB0 GA1 DA1 S1 DB1 GB1 W1 GA2 DA2 S2 DB2 GB2
+ GA3 DA3 S3 DB3 GB3 W3 GA4 DA4 S4 DB4 GB4 GA5 DA5 S5 DB5 GB5 W5 VSS

* pair 0, nfet ABBA, the narrowest finger and the shortest gate, two units of two fingers, ring 0.29 um
XM0A1 DA0 GA0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0A2 DA0 GA0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0A3 DA0 GA0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0A4 DA0 GA0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0B1 DB0 GB0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0B2 DB0 GB0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0B3 DB0 GB0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0B4 DB0 GB0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0D1 S0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5
XM0D2 S0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=0.5

* pair 1, pfet cross-quad at odd multiples of 5 nm, two units of four fingers, ring 0.605 um
XM1A1 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A2 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A3 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A4 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A5 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A6 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A7 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1A8 DA1 GA1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B1 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B2 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B3 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B4 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B5 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B6 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B7 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1B8 DB1 GB1 S1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1D1 S1 W1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1D2 S1 W1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1D3 S1 W1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005
XM1D4 S1 W1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.005

* pair 2, nfet cross-quad, narrow odd finger and gate, four units of two fingers, ring 0.295 um
XM2A1 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A2 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A3 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A4 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A5 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A6 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A7 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2A8 DA2 GA2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B1 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B2 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B3 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B4 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B5 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B6 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B7 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2B8 DB2 GB2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2D1 S2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2D2 S2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2D3 S2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505
XM2D4 S2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.395 l=0.505

* pair 3, pfet ABBA, the narrowest finger and the longest gate, two units of two fingers
XM3A1 DA3 GA3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3A2 DA3 GA3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3A3 DA3 GA3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3A4 DA3 GA3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3B1 DB3 GB3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3B2 DB3 GB3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3B3 DB3 GB3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3B4 DB3 GB3 S3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3D1 S3 W3 W3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2
XM3D2 S3 W3 W3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=1.39 l=20.2

* pair 4, nfet cross-quad, the widest finger that the ring reaches in rows 32 um long (LU.2)
XM4A1 DA4 GA4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4A2 DA4 GA4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4A3 DA4 GA4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4A4 DA4 GA4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4B1 DB4 GB4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4B2 DB4 GB4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4B3 DB4 GB4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4B4 DB4 GB4 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4D1 S4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4D2 S4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4D3 S4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5
XM4D4 S4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.3 l=5

* pair 5, pfet ABBA, the widest finger that the models cover, two units of two fingers
XM5A1 DA5 GA5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5A2 DA5 GA5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5A3 DA5 GA5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5A4 DA5 GA5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5B1 DB5 GB5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5B2 DB5 GB5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5B3 DB5 GB5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5B4 DB5 GB5 S5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5D1 S5 W5 W5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5
XM5D2 S5 W5 W5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5

.ends
