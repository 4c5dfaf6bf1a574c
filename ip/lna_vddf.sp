* lna_vddf: RC supply filters for the gain stages (VDDF) and the follower's drain (VDDB)
.subckt lna_vddf VDD VDDF VDDB VSS

* R_F1: 6.6 ohm, five 33 ohm sections; 8.0 mA drops 56 mV at wcs
* Every millivolt here is M1's headroom at 1.14 V, but at 4 ohm the supply reached RFOUT at -12.2 dB near 750 MHz (F20).
XRF1A VDD VDDF VSS rppd w=10u l=1.0u b=0
XRF1B VDD VDDF VSS rppd w=10u l=1.0u b=0
XRF1C VDD VDDF VSS rppd w=10u l=1.0u b=0
XRF1D VDD VDDF VSS rppd w=10u l=1.0u b=0
XRF1E VDD VDDF VSS rppd w=10u l=1.0u b=0

* C_F1: 58.8 pF, corner 410 MHz
XCF1A VDDF VSS cap_cmim w=70u l=70u
XCF1B VDDF VSS cap_cmim w=70u l=70u
XCF1C VDDF VSS cap_cmim w=70u l=70u
XCF1D VDDF VSS cap_cmim w=70u l=70u
XCF1E VDDF VSS cap_cmim w=70u l=70u
XCF1F VDDF VSS cap_cmim w=70u l=70u
XCF1G VDDF VSS cap_cmim w=70u l=70u
XCF1H VDDF VSS cap_cmim w=70u l=70u

* R_F2: 5.0 ohm, four 20 ohm sections; 5.8 mA drops 31 mV at wcs
XRF2A VDD VDDB VSS rppd w=10u l=0.5u b=0
XRF2B VDD VDDB VSS rppd w=10u l=0.5u b=0
XRF2C VDD VDDB VSS rppd w=10u l=0.5u b=0
XRF2D VDD VDDB VSS rppd w=10u l=0.5u b=0

* C_F2: 39.2 pF, corner 810 MHz
XCF2A VDDB VSS cap_cmim w=66u l=66u
XCF2B VDDB VSS cap_cmim w=66u l=66u
XCF2C VDDB VSS cap_cmim w=66u l=66u
XCF2D VDDB VSS cap_cmim w=66u l=66u
XCF2E VDDB VSS cap_cmim w=66u l=66u
XCF2F VDDB VSS cap_cmim w=66u l=66u

.ends lna_vddf
