Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements and the plan alone. They worked concrete cases by hand and on numeric macromodels, and ran no circuit simulation. A second reading of the plan added the cases SR-1 and SR-2. Each finding below gives the failing case, how severe it was, what was changed, and the bench, row or cell bench that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The array mirrored a 1.2 uA weak-inversion follower current through two stages a half. Matched to 0.4 %, its gate lines put the path poles at 0.5 to 2.7 MHz (4 dB of notch depth, 10 dB of all-pass error); fast enough poles gave 2 % sigma.
     - high
     - The output sign comes from the inverting output mirror, so the array has one stage a half. The followers run at about 5 uA, and each gate line is driven by a follower in a loop around its reference.
     - notch_depth, notch_depth_mismatch, allpass_flatness; cell benches barray_ratio (path pole) and barray_sigma
   * - DR-2
     - Weak-inversion class-AB followers are linear only to about twice 1.2 uA. A 1 uApk tone moved the notch 1 % off the tone (25 to 26 dB of rejection at slow_cold), and THD at 5 uApk was -15 dB.
     - high
     - Square-law followers at about 5 uA with equal gm in the output pair.
     - function_typical, function, thd_allpass
   * - DR-3
     - Z, X and S floated in power-down. Waking from Z at VDD, the loop slewed 36 pC through the tail and the output settled at 5.0 to 5.1 us.
     - high
     - Z and X are held at VREF and S near its level by switches to a divider of tens of nA. The holds open when PD falls (the planned 1 us delay made things worse in simulation).
     - settle, pd_current
   * - DR-4
     - A tenfold Rx boost ended as a step kicks the output by 13 % through the offset change of the conveyor.
     - medium
     - A threefold boost of the Rx bias for about 0.9 us after PD falls, ended as a ramp by a source switch whose gate rises through a weak pull-up into 1.2 pF (a 2.4 us boost kicked 2.4 uA at its end and settled at 5.1 us at typical).
     - settle
   * - DR-5
     - A regulated common-gate input cannot give 1.6 kOhm at 20 MHz and 15 % overshoot within 15 uA with 5 pF at IN.
     - high
     - A plain common-gate input with no loop, 30 uA, its source and sink matched at Z.
     - input_stability, allpass_flatness; cell bench input_ac
   * - DR-6
     - The gm and Rx ranges left out the MIM tolerance and the DC photocurrent (slow_cold reached only 1.45 MHz; the stretch low end lost half its gm sinking 2 uA).
     - medium
     - Ranges restated as 34 to 460 uS and 2.9 to 46 kOhm, OTA tail at least three times the DC input at the lowest gm.
     - tune_fp_low, tune_fp_high, tune_q_min, tune_q_max, stretch tune_q1 rows; cell benches ota_gm and conv_rx
   * - DR-7
     - Aiming f_p from ideal block values only, Z and X parasitics and Z_S pulled f_p 2.4 to 3.3 % low at 1.64 MHz.
     - medium
     - Every filter bench aims from block characterisation at its corner and then corrects f_p with up to two AC passes that scale both bias currents together, and reports the Q that results.
     - tune rows, every filter bench; model_fp once the model exists
   * - DR-8
     - The in-phase budget at code 8 added up to 27.7 dB, 1.7 dB over the limit.
     - medium
     - Budget capped at 3.3 %: array 0.5 %, output mirror 0.3 %, follower 1 %, capacitors 0.5 %, excess delay 0.8 ns.
     - notch_depth at every corner; cell benches conv_rx, barray_ratio, output_ac, ota_ratio
   * - DR-9
     - Power at the 1.64 MHz setting reaches 0.96 to 1.09 mW, and the locked row is taken at 1 MHz only.
     - medium
     - Bias inputs mirrored at 1:8 or more, and the power bench prints the power at the 1.6 MHz setting beside the locked figure.
     - active_power, and power.active_1p6_mw
   * - SR-1
     - OUT could not drive the NMOS mirror input of the next stage without a 20 uA source that existed only in the benches (code 0, 2 uA DC: the diode turns off and OUT leaves its compliance).
     - high
     - zn_output holds a standing source at OUT (about 30 uA with no input, set from the fixed reference), switched by PD and counted in active power. The bench load is the bare diode-connected NMOS, and the settling band stays at 1 % of the 2 uA signal (20 nA). The first source of 20 uA left only 7.5 uA at slow_cold with 2 uA in, because of a DC imbalance in the input stage, which is mended.
     - settle, active_power, function_typical, and the project's rows out_compliance_low, out_compliance_high and out_current_min; cell bench output_ac
   * - SR-2
     - No planned run puts the extracted conveyor core into the notch and all-pass benches, so 0.4 pF of routing at X (25.5 dB) would pass on the schematic.
     - high
     - A configuration of kind analog for the drawn core that reruns the notch and all-pass benches on its extracted netlist at every corner, against the same limits.
     - not built yet; on the pending list as core_extracted
