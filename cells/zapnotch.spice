* zapnotch current-mode biquad
.subckt zapnotch VDD VSS IN OUT IBGM IBRX PD B4 B3 B2 B1 B0

* bias, power-down and wake-up
XBIAS VDD VSS IBGM IBRX PD NGM NRX NFIX VREF PDI PDB Z X S zn_bias

* signal path
XIN VDD VSS IN Z NFIX PDI PDB zn_input
XOTA VDD VSS VREF X Z S NGM PDI PDB zn_ota
XCORE VDD VSS Z X NRX OUT PDI PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0 GP GN A zn_core
XDEC VDD VSS B4 B3 B2 B1 B0 PDB ON4 ON3 ON2 ON1 ON0 ONB4 ONB3 ONB2 ONB1 ONB0 zn_decode
XOUT VDD VSS S OUT NFIX PDI PDB zn_output

* integrator capacitors, 20 pF each; bottom plates on VSS and on the low-impedance S
XC1 X VSS cap_cmim w=115.4u l=115.4u $ 13317 um2 at 1.5 fF/um2 is 20.0 pF
XC2 Z S cap_cmim w=115.4u l=115.4u $ equal to C1

* estimated wire loads, to be replaced by extraction
CWIN IN VSS 100f
CWZ Z VSS 50f
CWX X VSS 30f
CWS S VSS 50f
CWOUT OUT VSS 100f
CWGP GP VDD 50f
CWGN GN VSS 50f
.ends zapnotch
