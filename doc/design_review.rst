Design review findings
======================

We keep here the findings of "Design review of the narsize plan", sections "Serious", "Minor" and "Review of the chain sizing", and of "Cases from a second review of the plan", and the findings on our own runs, each with the test, bench or run that covers it in this project, or with the pending row that still holds it. A finding is covered only where the named test or bench exists and runs in CI. Rows of ``signoff/pending`` are named by their key.

First review, serious findings
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - finding
     - covered by
   * - R1
     - The res_xhigh_po body is a behavioural element in ngspice and has no thermal noise, so the noise rows would read only the amplifiers.
     - ``narsize::resistor_model`` adds a plain resistor and a cancelling VCCS across each body. tcltest ``resistor_model.test`` holds a 147 kΩ body into 1 pF to kT/C within 2 % at −40, 27 and 85 °C and shows the kit device alone far below it, and ``filter_bench.test`` runs the shaper's own noise bench on the filter in kit units around ideal amplifiers and holds it to narsize's resistor-noise total within 5 % at 27 and 85 °C. Every shaper bench passes its netlist through the model, and the noise bench measures the shaper's schematic at the 27 points (328.0 to 434.4 µVrms in the signoff run at commit ebb8cae, pending under ``frontend:spec:output_noise/schematic``). The extracted shaper is pending under ``narsize:benches:resistor_model``.
   * - R2
     - The same body drops the card's tc1 and tc2, so the benches miss the resistor's drift of 1.36 between −40 and 85 °C.
     - ``narsize::resistor_model`` adds a series VCVS of (k(T) − 1) times the body voltage. tcltest ``resistor_model.test`` holds the resistance at −40, 27 and 85 °C to the card's formula within 0.5 %. The sizer compensates the drift with the amplifiers' share of each time constant ("Amplifier sizing"), and ``bin/narsize tau`` prints the sized cascade's peak and residual at the 27 points with the drift, from the amplifiers' GBW ("Filter", section "Time constant over temperature"). The shaper's step bench measures both on the schematic at the 27 points with the drift (pending under ``frontend:spec:peaking_time/schematic`` and ``frontend:spec:residual/schematic``), and ``filter_bench.test`` holds it on ideal amplifiers to narsize's peaking time and peak within 1 %.
   * - R3
     - A 1.00 V nominal peak needs each output at 0.04 V and 1.04 V at 1.08 V, where the output devices are in triode.
     - The gain product is set for a 0.95 V nominal peak (``narsize::filter::product``). The ``a2_swing`` bench measures A2's closed-loop gain at 0.95 V differential output against small signal at ss, −40 °C and ff, 85 °C, 1.08 V (stretch row ``ota_a2_swing``), and the ``a2_dc`` bench prints the VDS − VDSAT of A2's output devices at the 27 points (stretch row ``ota_a2_dc_margin``). The shaper's step bench measures the peak for a real 1 V step at the 27 points, 0.369 to 0.507 V on the schematic in the signoff run at commit ebb8cae (pending under ``frontend:spec:peak_output/schematic``).
   * - R4
     - A fault planted in a copied schematic never reaches the extracted netlist, and halving one resistor on one side moves the peak too little.
     - Not built yet. Pending rows ``narsize:fault:integrator_resistor_halved`` and ``narsize:fault:disc_input_half_width``. A2's schematic and layout are both generated from ``design/ota_a2.params``, which is where these faults will be planted.
   * - R5
     - A native pair into a PMOS mirror has a VDS of 35 mV at ss, −40 °C, 1.08 V.
     - A2's first stage and its CMFB error amplifier are folded, with the fold node biased from a native replica. The ``a2_dc`` bench prints every native device's VDS on the extracted netlist, and the stretch row ``ota_a2_native_vds`` holds it to 0.1 V at ss, −40 °C, 1.08 V. The discriminator is pending under ``frontend:spec:disc_offset``.

First review, minor findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - finding
     - covered by
   * - m1
     - A differential-difference preamplifier shifts its trip point at a 0.2 V threshold and never fires above 0.3 V.
     - Not built yet. Pending rows ``frontend:spec:disc_offset`` and ``narsize:stretch:disc_delay``.
   * - m2
     - The native device's flicker noise is about four times an lvt device's at 10 kHz.
     - The sizer's noise model takes γ and the flicker density of each device from the device tables ("Amplifier sizing"). tcltest ``ota_noise.test`` compares it with ngspice's .noise of A2 group by group, and ``narsize compare`` at the 27 points ("The amplifiers' benches beside the sizer's predictions"). The pair currents are not yet sized for noise, pending under ``narsize:ota_sizing``.
   * - m3
     - The kit models nfet_03v3_nvt only from 0.5 to 0.908 µm.
     - The tables sweep the native device only from 0.5 to 0.9 µm, and the look-up (tcltest ``lut-look-up-native-long``), the sizer (``ota-native-long`` and ``ota-native-short``) and the A2 generator (``ota-native-length-short`` and ``ota-native-length-long``) refuse a length outside the modelled range.
   * - m4
     - A pfet_01v8_lvt mirror at 0.35 µm copies 1.88 times at ff, 85 °C, 1.32 V.
     - A2's PMOS current sources are at 1 µm, and the generator refuses a shorter one (tcltest ``ota-pmos-source-length``). The ``a2_supply`` bench measures A2's current, reference included, at the 27 points (stretch row ``ota_a2_supply``), and the shaper's ``supply`` bench the whole shaper's, 0.753 to 1.119 mA on the schematic in the signoff run at commit ebb8cae against the 2.0 mA row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - finding
     - covered by
   * - 1
     - The resistor companion multiplies its own noise by the drift factor k(T), so the bench reads resistor noise power as k² · 4kTR, 13 % low at 85 °C.
     - The resistor model gives the noise resistor the value k(T) · R and its cancelling VCCS −1/(k(T) · R). tcltest ``resistor_model.test`` runs the kT/C test at −40, 27 and 85 °C, where a companion of R alone reads 8 % high and 7 % low.
   * - 2
     - An amplifier can latch with both outputs low at power-up when the input pair is off and the sinks cannot take the whole folding current.
     - Every amplifier has a start-up clamp that pulls its first-stage outputs low while its output common mode sits near vss ("Shaper", section "One operating point", which also gives why the sinks alone cannot take the folding current). After the start-up the ``shaper_startup`` bench holds each amplifier's outputs at vss for 1 µs, then at vdd, and the stretch row ``shaper_kick`` holds every stage output within 25 mV of VCM 30 µs after each release at the 27 points. A kick that leaves an output more than 30 mV from its rail at release gives that distance as its figure (tcltest cases ``shaper-kick-*``). On the chain start's schematic of commit 5451291, without the clamp, A0's low kick left 533.5 mV at ss, −40 °C, 1.08 V. The supply bench also solves the operating point by Newton alone from the low state, and the stretch row ``shaper_one_state`` holds it to no second state at the 27 points (tcltest cases ``bench-low-start-*``); every refused operating point is named the solver's or a second state (cases ``bench-judge-*``). The step, noise and supply benches solve one operating point at ff, −40 °C, 1.08 V (case ``bench-same-operating-point``), each held to the power-up's supply current within 1 % (cases ``bench-judge-current-*``), and a transient bench takes the transient from the held power-up state where the other ways fail (cases ``bench-solve-*``). On the chain start with the clamp, the signoff run at commit 524213b found the operating point at all 27 points in the three benches. The ``a2_startup`` bench ramps VDD and the reference current from zero with every node discharged, once symmetric and once with one input side held 50 mV apart, and the stretch row ``ota_a2_startup`` holds each output near VCM at the 27 points. The shaper's ``shaper_startup`` bench does the same for the whole shaper, and the stretch rows ``shaper_startup``, ``shaper_startup_a0`` and ``shaper_startup_a1`` hold each stage's outputs within 25 mV of VCM on the schematic at the 27 points, where they end within 1.73 mV in the signoff run at commit ebb8cae. On the flow's sizing, in the signoff run at commit 9ccd186, ``shaper_one_state`` finds no second state and every kick ends within 13.5 mV of VCM at the 27 points. A0's and A1's extracted netlists are pending under ``narsize:ota_a0:startup`` and ``narsize:ota_a1:startup``.
   * - 3
     - The shaper's baseline offset, about 22 mV σ, swamps the discriminator's ±10 mV and can hold ``hit`` high.
     - Not built yet. The rule is that shaper and discriminator offset are budgeted together and that a mismatch bench of the connected chain checks the trip point from the shaper input. Pending row ``narsize:mc200``.

Review of the chain sizing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - finding
     - covered by
   * - C1
     - The revised starting point of the chain, with the shares scaled by A2's measured GBW spread, misses the peak and the peaking time at some of the 27 points.
     - ``narsize::chain`` predicts the chain's peak time, peak, residual, noise and supply at the 27 points with each amplifier's GBW and second pole in its stage and the supply in every device's drain voltage, and ``bin/narsize compare -block shaper`` prints it beside the benches at the 27 points in CI. ``bin/narsize search`` holds all 27 points, and ``bin/narsize calibrate`` corrects it by the benches point by point in calibrated rounds (``tests/calibrate.test``, ``tests/search.test``). Rounds 1 to 3 and the signoff run at commit 9ccd186 are in "Chain sizing and its signoff run". The flow's sizing peaks at 97.8 to 123.6 ns there, inside the row at the 27 points. The search's own window of 95 to 120 ns is out of reach, as the res_xhigh_po drift sets a spread as wide as the window (case ``search-flow-margins``, listed as ``narsize:miss:search-flow-margins``). A bias whose GBW tracks that drift is not built.
   * - C2
     - A1's output would have to swing past what 1.08 V allows.
     - The step bench prints each node's largest excursion, and the stretch row ``shaper_headroom`` holds the nearest to 50 mV inside the rails at ss, −40 °C, 1.08 V. On the flow's sizing, in the signoff run at commit 9ccd186, it is A0's cascode bias at 41.8 mV, so the row misses (``narsize:stretch:shaper_headroom``). A1 now comes first with a gain of 0.643, so its outputs stay inside the swing. The chain predicts every summing node, first-stage output and output at that point, and ``chain-bench-swings`` holds it to the step bench within 10 % of each node's swing. It misses, as the half circuit carries no common mode, and is listed as ``narsize:miss:chain-bench-swings``. The chain search holds every node 50 mV inside the rails and each output device before the last stage at VDS − VDSAT of 50 mV or more at all 27 points (cases ``search-checks-headroom*`` and ``search-checks-saturation-*``). The flow's sizing misses the second at A0's outputs at ff, 85 °C, 1.08 V with 45.3 mV (``narsize:miss:search-flow-margins``).
   * - C3
     - A0 cannot follow the step that Cin puts on its summing node.
     - The step bench applies a real 1 V step with 1 ns edges at every point, the slowest included. The chain search takes the order RC-CR-RC, where no amplifier sees the edge, and holds A0's pair under 90 % of full steering and each output stage at 1.5 times its step's drive (cases ``search-checks-steer`` and ``search-checks-drive``). On the chain start the step bench showed A0's class-A output stage short of its drive at ss, −40 °C, 1.08 V, and at 150 µA a side it took the peak time there from 150.4 to 119.2 ns ("Chain sizing and its signoff run"). In the signoff run at commit 9ccd186 the flow's sizing peaks at 0.913 to 0.928 V at the 27 points, and ``chain-bench-real-step`` holds the real shaper's step at tt, 27 °C, 1.2 V to that run's figures. A1's drive ratio falls to 1.376 at ss, 85 °C, 1.08 V (``narsize:miss:search-flow-margins``).
   * - C4
     - Second-pole and drive current leave nothing under 2.0 mA for noise.
     - The ``supply`` bench measures the shaper at the 27 points, and the chain's supply current, bias cell and divider included, is held to it within 10 % by ``chain-bench-supply``. The chain search holds the supply at 1.95 mA or less at the 27 points and checks each loop's phase margin from narsize's amplifier model in place of the second-pole rule (cases ``search-checks-supply``, ``search-checks-one-microamp`` and ``search-checks-phase-margin*``). The flow's sizing draws 1.286 to 2.024 mA in the signoff run at commit 9ccd186, past the row at ff, 85 °C, 1.32 V (``frontend:spec:supply_current/schematic``). Round 3 met the drive margins and drew 2.036 mA there ("Chain sizing and its signoff run").
   * - C5
     - A0's offset reaches the output through G1 · G2, and a .dc sweep cannot pass Cin.
     - Not built yet. Pending row ``narsize:mc200``.

Chain model against its benches
-------------------------------

Findings on the chain model from the review of the chain start's signoff run at commit 5451291.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - finding
     - covered by
   * - low supply
     - The model's peak time and peak lie farther from the step bench than the search's margins of about 4 %, most at 1.08 V, where the devices that set each loop's gain sit near the edge of saturation.
     - ``bin/narsize stages`` sets each stage's open-loop gain, GBW, phase and devices' VDS − VDSAT beside ngspice's at seven points ("Chain model", section "Stages beside ngspice"), and ``breakdown-against-ngspice`` holds the first sizing's stages to ngspice at tt, 27 °C, 1.2 V. The fold node and a finer drain sweep brought the gain within 0.7 dB and the noise within 5 % at the 27 points. The cases ``chain-point-*`` hold both sizings at the six points to the targets, and the large step's peak and peak time that still miss are listed under ``narsize:predictions`` and ``narsize:miss:chain-point-*``.
   * - speed
     - A model point took 4.3 to 7.5 s, about half the step bench's time, too slow for a search of thousands of evaluations.
     - ``make benchmark`` prints the model's time beside the step bench's at three points. At commit 1d47ab8 a point took 0.55 to 0.97 s, 29 to 41 times faster than the bench, against the target of 0.1 s, which stays under ``narsize:predictions``.


Findings on the project's runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - finding
     - covered by
   * - kit mode
     - narsize's run folders dropped the kit's ngspice mode, so multi-finger devices carried 3 % less current and the supply row read as met.
     - Every run folder carries the kit's start-up lines (tcltest ``spice-kit-mode-fingers``).
   * - driver and passives
     - The rows hold only from a low-impedance driver, and the kit's res and cap corners against the transistors push peak time and residual past their rows.
     - The ports table in "Shaper" and the pending row ``narsize:crossings``.
