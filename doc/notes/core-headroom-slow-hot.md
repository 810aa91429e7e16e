# zn_core: headroom at 1.64 MHz, 3.0 V and 85 C

## Symptom

At slow_hot (ss, 3.0 V, 85 C) the tune bench did not reach 1.64 MHz. At IBGM 3.64 uA and IBRX 9.88 uA the first pass ended at 1.386 MHz, and the next pass, at more current, fell to 1.241 MHz (`signoff sim signoff/zapnotch.toml tune --corner slow_hot --samples 0`, commit abb3a3e, zn_core extracted). The operating point at that bias (margin bench deck, schematic) showed these devices out of saturation:

| Device | Vds | Vdsat | Margin |
|---|---|---|---|
| XHNC | 0.046 V | 0.401 V | -355 mV |
| XCN3 | 0.020 V | 0.244 V | -224 mV |
| XMN2 | 0.284 V | 0.408 V | -123 mV |
| XMS | 0.192 V | 0.282 V | -90 mV |

## Cause

Four stacks had no room at 3.0 V.

- The NMOS units (0.9/5.4 um) carried 3.0 uA each at 0.745 V of overdrive, so GN sat at 1.31 V and their Vdsat was 0.54 V. Unit and cascode did not fit under OUT (0.785 V on the bench's 10/2 um diode load), and HN, a body-affected Vgs of XFN above GN, left XHNC 46 mV.
- VCP was set 1.05 V below VDD by the long XBP diode, so FP, one Vsg of XCP above VCP, left MN2 0.28 V.
- B sat one Vsg of MP1 above Y, 0.19 V below VDD, with XMS needing 0.28 V.

## Fix

| Change | Reason |
|---|---|
| NMOS units and reference 1.5/4.5 um | twice the W/L, Vdsat 0.41 V at 1.64 MHz; L stays near 5 um so that the current mismatch from VT grows by only 1.2 |
| XCN0 to XCN4 at twice the width | lower cascode Vdsat (0.15 V) |
| VCA from XBA (5/0.5 um, the cascodes' density) over XBB (40/1 um, weak inversion) | UN stays between 0.4 and 0.55 V from 0.39 to 1.64 MHz, where the single long diode moved it by 0.45 V |
| XFN in an isolated p-well with its bulk on GN | 0.25 V less Vgs, so HN comes down |
| XHNC 24/0.5 um | Vdsat 0.17 V |
| XBP and XBNS 1/7 um | VCP 0.2 V higher, which gives MN2 room and still leaves the PMOS units 70 mV at 0.39 MHz |
| MP1 3.75/1 um and MN2 2.7/1.5 um | both scaled by 1.5, which keeps the translinear balance and lowers B |
| XMS 32/4 um and XVC2 16/4 um, XBAS 8/2 um | Vdsat of XMS 0.22 V at the same L, so the current matching holds |
| XAC 32/2 um, XVK 16/2 um, XHPC 28/1 um, XFP 48/0.5 um | AS, VK and HPS 20 mV higher at 0.39 MHz; HP higher at 1.64 MHz |
| XCN 8/1 um | FN 60 mV under UN, which brings the array ratio back into its window |

The GN island (87.42 um2, 37.4 um) adds 59.5 fF from GN to VDD, carried at the top cell and in the array ratio deck with the other well junctions.

The tune bench now reaches 0.390 to 1.640 MHz with Q 2.077 to 2.167 at slow_hot (commit 1bbc225, zn_core extracted), and 0.390 to 1.640 MHz with Q 2.079 to 2.169 with the larger loop capacitors (commit d41b098). The stretch row tune_q1_fp_high is not reached there, since its Rx target (2.9 kOhm) lies below the 4.9 kOhm that 40 uA of IBRX gives.

## Sinks at 0.39 MHz

The sinks under the VCN cascodes (XMA1, XMA2, XVC1, XHP1 to XHP4) then still had only 10 to 20 mV at 0.39 MHz. In weak inversion their Vdsat is about 0.14 V whatever their size, and the XBN diode alone moved VCN by 0.25 V more than the sinks need from 0.39 to 1.64 MHz. Widening XAC, XVK and XHPC by two raised AS by 24 mV; a further factor would have left XHPC under 50 mV at 1.64 MHz, and a longer XBN lifted AS by 43 mV at 0.39 MHz but by 136 mV at 1.64 MHz.

VCN now takes a fixed current of about 1.8 uA from XBI (0.5/16 um PMOS, gate on PD) beside the NRX copy, and XBN is 1/3 um. The fixed current lifts VCN by about 70 mV where the copy is in weak inversion and little at 1.64 MHz, where the shorter XBN takes back what it adds. XBI adds 1.8 uA at 3.0 V.

## Saturation margin

Least margin in zn_core from the margin cell bench (`signoff sim benches/cells/cells.toml margin --corner C --samples 0`, commit b201542, schematic):

| Corner | 0.39 MHz | 1 MHz | 1.64 MHz |
|---|---|---|---|
| typical | 68 mV (XP3H) | 118 mV | 106 mV (XCN3) |
| slow_cold | 61 mV (XP3H) | 111 mV | 106 mV (XCN3) |
| slow_hot | 68 mV (XP3H) | 134 mV | 73 mV (XCN3) |
| fast_hot | 66 mV (XMN1) | 120 mV | 62 mV (XRN8) |

Before these changes (commit abb3a3e) the same bench gave -8, 1, -3 and -16 mV at 0.39 MHz and -4 mV (typical) and -137 mV (fast_hot) at 1.64 MHz, and failed at slow_hot.

The array ratio on the extraction reads 0.99600 (typical), 0.99553 (slow_cold), 0.99557 (slow_hot) and 0.99862 (fast_hot) (`signoff sim signoff/zn_core.toml ratio`, commit b201542).
