* zapnotch current-mode biquad
.subckt zapnotch VDD VSS IN OUT IBGM IBRX PD B4 B3 B2 B1 B0

* bias, power-down and wake-up
XBIAS VDD VSS IBGM IBRX PD NGM NRX NFIX VREF PDI PDB Z X S zn_bias

* signal path
XIN VDD VSS IN Z NFIX PDI PDB zn_input
XOTA VDD VSS VREF X Z S NGM PDI PDB zn_ota
XCORE VDD VSS Z X NRX OUT PDI PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0 GP GN A B KP zn_core
XDEC VDD VSS B4 B3 B2 B1 B0 PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0 zn_decode
XOUT VDD VSS S OUT NFIX PDI PDB VREF zn_output

* integrator capacitors, 20 pF each; bottom plates on VSS and on the low-impedance S
XC1 X VSS cap_cmim w=115.4u l=115.4u $ 13317 um2 at 1.5 fF/um2 is 20.0 pF
XC2 Z S cap_cmim w=115.4u l=115.4u $ equal to C1

* estimated wire loads between the blocks, to be replaced by extraction of the top level
CWIN IN VSS 100f
CWZ Z VSS 50f
CWX X VSS 30f
CWS S VSS 50f
CBS S VSS 100f $ bottom plate of C2 to the substrate, about 0.1 pF for its 20 pF of Metal5 (estimate), until C2 is extracted
CWOUT OUT VSS 100f

* well junctions of the drawn zn_core, which its extraction leaves out
* Each value is the kit's isolbox junction at the net's working voltage, from the drawn areas that
* the layout script prints: the p-well to its n-well ring (cj 0.967 fF/um2, cjsw 0.436 fF/um on the
* perimeter less 3 um), and the n-well to the substrate (cj 0.070 fF/um2, cjsw 0.471 fF/um, corner
* term 5.6 fF); both fall as (1 + V/0.7 V)^-0.35 with reverse bias. Working voltages are those of the
* typical operating point with Y at VREF, 1.83 V.
* A island (XMN1): 20.50 um2, 18.5 um, 26.6 fF at 0 V, 16.0 fF at 2.3 V below VDD
* X island (XMN2): 16.96 um2, 16.5 um, 22.3 fF at 0 V, 14.9 fF at 1.5 V below VDD
* GN island (XFN): 87.42 um2, 37.4 um, 99.5 fF at 0 V, 59.5 fF at 2.35 V below VDD
* X n-well (XMP2): 28.09 um2, 21.2 um, 17.6 fF at 0 V, 11.2 fF at 1.83 V
* B n-well (XMP1): 19.86 um2, 17.9 um, 15.4 fF at 0 V, 8.9 fF at 2.7 V
* KP n-well (XKP): 14.89 um2, 15.4 um, 13.9 fF at 0 V, 8.9 fF at 1.83 V
* GP n-well (XFP): 72.81 um2, 34.2 um, 26.8 fF at 0 V, 16.3 fF at 2.2 V
CJAI A VDD 16.0f
CJXI X VDD 14.9f
CJXW X VSS 11.2f
CJBW B VSS 8.9f
CJKW KP VSS 8.9f
CJGW GP VSS 16.3f
CJGI GN VDD 59.5f
.ends zapnotch
