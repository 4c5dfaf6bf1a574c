* lna_vddf: supply filters of the watchband LNA (part of the drawn core lna_core).
*
* Ports: VDD   the 1.2 V supply
*        VDDF  filtered supply of the load resistors R_D1 (2.5 mA) and R_D2 (4.0 mA) only
*        VDDB  filtered supply of the follower's drain M3 (5.0 mA) only
*        VSS
*
* VDD -R_F1- VDDF with C_F1 to VSS: 10.6 ohm, 58.8 pF, corner ~255 MHz at tt. The corner sits
*   well below the C_out / 50 ohm high-pass (~1 GHz), so ripple on VDDF meets a blocked path
*   below the corner and a filtered one above it.
* VDD -R_F2- VDDB with C_F2 to VSS: 15.2 ohm, 39.2 pF, corner ~270 MHz at tt; keeps raw VDD
*   ripple off M3's drain, whose Cgd3 would carry it into D2.
* DC drop at 6.5 mA with the wcs rppd (286 ohm/sq): 11.4 ohm x 6.5 mA = 74 mV, so VDDF stays
*   >= 1.06 V at 1.14 V; VDDB drops 5 mA x 16.5 ohm = 83 mV. R_F1 is half the first cut's
*   21.7 ohm: the headroom went to R_D1 (M1 at 2.5 mA); supply rejection keeps 14 dB of margin
*   (worst -26.4 dB at ff_cold, psr bench).
* rppd is rated 1.2 mA per um of width: each branch runs 0.25-0.33 mA/um. cap_cmim units stay
* under the 5625 um2 (8 pF) unit limit; PLUS (top plate) on the supply side, bottom plate at VSS.
* rppd's end resistance is 35 ohm.um / w per end (7 ohm per end at w = 5 um), included below.

.subckt lna_vddf VDD VDDF VDDB VSS

* --- R_F1: four 5 um x 0.55 um rppd in parallel (0.11 sq: 28.6 + 14 ohm = 42.6 ohm each) ----
* 1.63 mA each = 0.33 mA/um; 10.6 ohm in all (11.4 ohm at 286 ohm/sq)
XRF1A VDD VDDF VSS rppd w=5u l=0.55u b=0
XRF1B VDD VDDF VSS rppd w=5u l=0.55u b=0
XRF1C VDD VDDF VSS rppd w=5u l=0.55u b=0
XRF1D VDD VDDF VSS rppd w=5u l=0.55u b=0
* --- C_F1: eight 70 x 70 um cap_cmim (7.35 pF each), 58.8 pF ----------------------------------
XCF1A VDDF VSS cap_cmim w=70u l=70u
XCF1B VDDF VSS cap_cmim w=70u l=70u
XCF1C VDDF VSS cap_cmim w=70u l=70u
XCF1D VDDF VSS cap_cmim w=70u l=70u
XCF1E VDDF VSS cap_cmim w=70u l=70u
XCF1F VDDF VSS cap_cmim w=70u l=70u
XCF1G VDDF VSS cap_cmim w=70u l=70u
XCF1H VDDF VSS cap_cmim w=70u l=70u

* --- R_F2: four 5 um x 0.9 um rppd in parallel (0.18 sq: 46.7 + 14 ohm = 60.7 ohm each) -----
* 1.25 mA each = 0.25 mA/um; 15.2 ohm in all (16.5 ohm at 286 ohm/sq)
XRF2A VDD VDDB VSS rppd w=5u l=0.9u b=0
XRF2B VDD VDDB VSS rppd w=5u l=0.9u b=0
XRF2C VDD VDDB VSS rppd w=5u l=0.9u b=0
XRF2D VDD VDDB VSS rppd w=5u l=0.9u b=0
* --- C_F2: six 66 x 66 um cap_cmim (6.53 pF each), 39.2 pF ------------------------------------
XCF2A VDDB VSS cap_cmim w=66u l=66u
XCF2B VDDB VSS cap_cmim w=66u l=66u
XCF2C VDDB VSS cap_cmim w=66u l=66u
XCF2D VDDB VSS cap_cmim w=66u l=66u
XCF2E VDDB VSS cap_cmim w=66u l=66u
XCF2F VDDB VSS cap_cmim w=66u l=66u

.ends lna_vddf
