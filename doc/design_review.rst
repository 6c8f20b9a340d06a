Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked concrete cases through it. Each fault is kept here with the test or run of this project that now covers it. Rows DR-1 to DR-10 come from the first review. Rows R2-1 to R2-3 come from a second reading of the plan and the specification, and were checked against the circuit as built. Rows RV-1 to RV-11 come from the review of the first circuit and of the revised plan, and rows RV-12 to RV-22 from the review of the extracted core, the phase-noise estimate and the band-select search; RV-13 and RV-18 belong to the tail filter and the phase-noise budget, which are not built yet, and their rows say so. Faults RV-23 to RV-30 come from the review of the body-biased core, the every-corner phase noise and the band-select search; none is built yet, so they have no row here, and each stands in the pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - A 3 mA core drives 1.6 V differential peak into the tank, and pairs sized for the budgeted thresholds are too large for the tank. At slow_cold the two thresholds nearly fill 1.14 V, so the tail leaves saturation and current, common mode and carrier follow the supply.
     - high
     - The pairs were sized from the tank budget and the start-up margin at slow_cold (NMOS 24/0.2 µm, PMOS 60/0.13 µm), and the core current follows from the amplitude (about 1.1 mA at tt). The DC headroom table is replaced by the loop-gain run and by the mean tail VSD that osc prints. The plan's loop gain of 3 at slow_cold is not reached (see the design notes).
     - osc prints tail_vsd_mv and core_ma at every corner. The loopgain bench prints loop_gain, the tank's rp_ohm and the DC point (``signoff sim signoff/gaito.toml loopgain --corner slow_cold``). startup and pushing rows at slow_cold.
   * - DR-2
     - At en rising, vbp must slew 0.5 V with 0.15 mA through a large gate before the tail conducts, 30 to 70 ns. If en also stops the iref mirror, the pin restarts from 0 V.
     - high
     - The bias runs whenever the supply is up. en closes a PMOS switch between the tail source device and the tail node, and the buffer's tail switch, so vbp does not move at an en edge. A trickle device keeps tail and com near their operating point while en is low.
     - osc at every corner from a DC point with en low and no .ic, printing startup_ns, and vbp_v before the edge.
   * - DR-3
     - DC-coupled varactors biased from the tank common mode leave a dead zone above 0.6 V and turn the core current into a tuning input, with 60 to 500 MHz/V of pushing.
     - high
     - Varactors are AC-coupled through cap_cmim with their gates on vvar, a vss-referenced NMOS diode stack from iref, filtered and decoupled with cap_cmim.
     - tune and push at every corner. bias_dc prints vvar_v and dvvar_mv_per_v. The C-V plot in the design notes.
   * - DR-4
     - An unfiltered vbp at a 20:1 ratio copies the bias chain's noise into the tail, about -95 to -99 dBc/Hz at slow.
     - medium
     - vbp is filtered by 200 kΩ and a 23.6 pF PMOS gate capacitor (corner near 35 kHz), and the mirror ratio is 1:5.
     - bias_noise prints vbp_nv_1mhz and the tail copy's current noise. The pn bench runs .noise with the bias block inside and prints the core-current term and tail_current_pa at slow and tt (row phase_noise).
   * - DR-5
     - Noise that acts through the tuning gain (vtune source, Rb, bias chain) is missing from the estimate, which would read 1.5 to 3 dB optimistic.
     - medium
     - The pn bench adds K²·S_v/(2 fm²) for the vtune pin, the varactor gates (Rb) and vvar with the local gains, and prints each term.
     - tests/test_phasenoise.py checks the combiner against 1 GHz/V with 4kT·1 kΩ at 358 K (-110.0 dBc/Hz) and the model's sum of terms. The small-tone transient on vtune was not run.
   * - DR-6
     - A tank with loop gain just under 1 rings on the seed noise, and its crossings read as a carrier. Start-up then reaches 90% of a noise floor at once.
     - medium
     - The measurement code refuses to report unless the settled differential amplitude is above 200 mV and steady, and start-up is measured against that floor too. tune and push refuse a band that does not start from the seed noise.
     - tests/test_measure.py refuses narrowband 14 GHz noise at 0.1 mV rms and a 1 ns ring-down. A narrowed NMOS pair was tried as a planted fault, but a refused run gives no figure, which sign-off counts as an error and not as a catch, so the planted circuit fault is a slipped buffer load (tests/faults/narrow_buffer_swing.patch, row buffer_swing).
   * - DR-7
     - Neither the MOS model nor Magic's extraction carries the n-well capacitance of the PMOS wells at com, so the tail resonance sits lower in silicon than in the benches.
     - medium
     - The top level places the kit's ddnwpsub diode on com in every run, and the tail coil is sized with it.
     - The diode is in cells/gaito.spice for every bench. The pn bench's .ac run of com's impedance prints com_resonance_ghz and its ratio to 2f0 (0.75 at tt, see the design notes' Phase noise section), and the tail_filter row runs with the diode.
   * - DR-8
     - en, b0 and b1 from fixed 1.2 V sources sit 60 mV above vdd at slow and make the band switches stronger than a system would.
     - low
     - Every logic pin is driven from the corner's supply through 1 kΩ with 50 ps edges.
     - osc, tune and push at slow and fast.
   * - DR-9
     - pn at tt with both variants runs 66 transients, about 16 minutes on one core.
     - low
     - Inject the 16 phases one after another in one transient a node, with a twin of opposite charge.
     - tests/test_phasenoise.py runs the impulse code on a small ideal LC oscillator (Γrms within 3% of 0.707). pn at tt, both tails, now runs 22 transients (one or two settle runs a variant, three gain runs and six impulse runs), two noise decks and one .ac run; it took 1007 s on one core in the last make corners (from its run folder's file times), the longest job of the sign-off (the design notes' CI time section).
   * - DR-10
     - An ideal 50 µA source can drive iref to several volts when the mirror is off or miswired.
     - low
     - Every bench feeds iref from a PMOS mirror from vdd.
     - osc prints iref_v before the en edge.
   * - R2-1
     - vvar drives both varactor gates, so its noise tunes the carrier with the full gain. A plain two-diode stack with 10 pF gives about 30 nV/√Hz at 1 MHz, near -96.5 dBc/Hz at slow.
     - high
     - vvar is filtered by 2 MΩ and 13.5 pF (corner near 6 kHz). The pn bench must add vvar's noise from .noise of the whole bias block at the steepest tuning point used.
     - Row vvar_noise of signoff/gaito.toml holds bias_noise's vvar_nv_1mhz to 2 nV/√Hz at every corner (1.16 at slow). The pn bench prints term_vvar_dbc_hz (about -123 dBc/Hz at tt).
   * - R2-2
     - The en edge kicks the filtered vbp and cuts the core current for microseconds, while a bench that stops after 3 flat nanoseconds reports the reduced amplitude as final.
     - medium
     - The tail switch sits on the drain side, so the gate sees only the channel-charge change, and vbp carries 23.6 pF. osc judges start-up against the larger of its own settled amplitude and that of a run whose operating point has en high.
     - Row enable_kick holds bias_kick's vbp step for 25 fC to 1.5 mV at every corner; the charge is assumed into the bias with a stand-in core, and restart's vbp_short_mv gives the whole circuit's step, 3.91 to 8.15 mV (make corners). osc writes osc_ref.txt and gaito.osc judges start-up against it.
   * - R2-3
     - Centring the varactor step at vtune 0.6 V needs vvar above the supply at slow_cold, so the vvar feed leaves saturation and vvar follows vdd.
     - high
     - vvar is set near 0.9 V with its feed saturated at 1.14 V. The step sits near vtune 0.4 to 0.5 V, and the band bank and varactors are sized for coverage with that tuning curve.
     - Row vvar_supply holds bias_dc's dvvar_mv_per_v to 50 mV/V at every corner. tune and push at every corner.
   * - RV-1
     - Pushing is 822 to 1961 MHz/V against 150. Most of it comes through the tail current, because the tail sits in triode in oscillation, and 135 MHz/V through the band-switch gate level.
     - high
     - The band-switch gates and the off-state plate bias run from vsw, a vss-referenced rail. The benches feed iref from a cascoded PMOS mirror. The tail is regulated from a one-finger replica whose drain is held at the sensed tail node (attempt 3 of the design notes). On the extracted core push gives 34 to 123 MHz/V at the four corners (make corners), so pushing is met. The core current still moves up to 28 %/V at slow and slow_cold, where the tail has 65 to 95 mV across it.
     - Row pushing and row core_supply (push at every corner), runs/corners.md. bias_dc prints the reference's change per volt. core_supply is listed in signoff/pending.
   * - RV-2
     - The carrier moves -600 to -735 MHz per mA of core current, so the tail's noise at the offset becomes FM near -105 dBc/Hz at tt.
     - high
     - Not reduced further. The regulated tail and the 3 kΩ Rb leave -332 MHz/mA at tt, -225 at slow, -411 at fast and -305 at slow_cold (dfdi, by hand, extracted core), so the core-current term of the hand estimate is the largest at tt.
     - The dfdi bench (run by hand, figures in the design notes). The pn bench measures df/dI itself and prints term_core_current_dbc_hz, about -101.5 dBc/Hz at tt, one of the two leading terms (see the design notes' Phase noise section).
   * - RV-3
     - Band 3 at vtune 0.1 V needed about 10 ns to settle at slow_cold, and start-up was measured only at the nominal setting.
     - high
     - The tail and the band switches were widened for loop gain, and osc runs once more at band 3 and 0.1 V from en low. The hold search of that run needed more steps at slow_cold (design notes).
     - Row startup_band3 (osc at band 3 and vtune 0.1 V) at every corner, runs/corners.md.
   * - RV-4
     - The bands reach 14.70 GHz at fast and 13.30 GHz at slow_cold, margins of about 2% that extracted wiring moves downward together.
     - medium
     - After extraction the tank coil was set to 523 pH from 515 pH, which balances fast's margins at both ends of the window; the margins at every corner are in the design notes.
     - Rows coverage_low, coverage_high and coverage_overlap (tune on the extracted core at every corner), runs/corners.md.
   * - RV-5
     - The 20 kΩ gate resistors give about -100 dBc/Hz at tt through 1.05 GHz/V of gate gain.
     - high
     - Rb is 3 kΩ of rppd per side. With the doubled band switches the tank kept its Rp, and the hand estimate of the design notes puts the Rb term near -114 dBc/Hz. The split varactors of the plan were not applied. The pn bench, with the local gate gain of 0.86 GHz/V at tt, puts the Rb term at -110.9 dBc/Hz.
     - term_rb_dbc_hz of the pn bench at slow and tt.
   * - RV-6
     - push ran band 2 at 0.6 V at every corner with a 30 mV step, close to the drift of a 20 ns run.
     - medium
     - push searches the band and vtune within 100 MHz of 14 GHz at each corner and steps 60 mV toward nominal.
     - push at every corner, and the search tests in tests/test_tuning.py.
   * - RV-7
     - A replica of the pairs' DC stack regulates the wrong point, because the DC point and oscillation differ by about 0.1 V at com.
     - high
     - No such replica is used. The fixed-reference replica of attempt 2 showed the same fault (about 10 MHz/V for each millivolt of error).
     - The push bench's core current at both supplies.
   * - RV-8
     - A current held constant over temperature loses gm when hot, so start-up at slow suffers.
     - high
     - The core current is set by a 16 kΩ rppd sink on the replica, about 1.2 mA at every corner in oscillation, so it does not fall when hot. The DC loop gain is 1.65 at slow and 1.42 at slow_cold on the extracted core, below the project row of 2. Start-up at band 2 stays inside 10 ns there (7.05 ns at slow_cold), but at band 3 and 0.1 V it takes 9.7 ns at slow and 17.3 ns at slow_cold.
     - loopgain at every corner (row loop_gain) and row startup_band3, both listed in signoff/pending.
   * - RV-9
     - A larger Cc does not lower the Rb loading much, since Rb(1 + Cv/Cc)² tends to Rb.
     - medium
     - Cc stays at 15.2 µm. The loading of the 3 kΩ Rb is carried in the loop gain that loopgain measures.
     - loopgain prints rp_ohm at every corner.
   * - RV-10
     - A single-stage amplifier gives 25 to 40 dB, and a triode tail needs about 55 dB.
     - high
     - A two-stage amplifier with followers at its inputs and Miller compensation. With the loop broken between the amplifier and the replica gate and the hold at its settled level, the tailloop bench gives 42 to 78 dB and at least 74 degrees at the four corners on the extracted core.
     - Row tail_phase_margin (tailloop at every corner), and the vbp transients from vdd and vss that tailloop prints; restart rows restart_short and restart_long.
   * - RV-11
     - A push refusal at a fifth of the measured shift refuses a design near zero pushing.
     - medium
     - push refuses above a fixed 1.8 MHz drift between the last two windows.
     - The refusal case in tests/test_tuning.py.
   * - RV-12
     - At slow and slow_cold the tail has 65 to 95 mV across it in oscillation, so the core current moves 27.5 and 28.1 %/V with the supply, the DC loop gain is 1.65 and 1.42, band 3 at 0.1 V starts in 17.3 ns at slow_cold and a restart after a long en-low interval takes 10.9 ns.
     - high
     - The PMOS pair's wells moved to vnw, 0.73 of the tail level, about 0.25 V of forward bias below com; the tail and en switch were made four times wider; the hold is preset while en is low. startup_band3 (7.37 ns at slow_cold at worst) and restart_long (4.50 ns at slow) are met at every corner. loop_gain reaches 2.00001 at slow_cold, at its limit with no margin to speak of. core_supply reaches 17.9 %/V at slow_cold and 12.5 at slow after three attempts and stays in signoff/pending with these figures (make corners, extracted core); the NMOS pair in an isolated p-well was not built.
     - Rows core_supply, loop_gain, startup_band3 and restart_long at every corner in make corners; osc prints tail_vsd_mv; the attempts are in the design notes (Headroom from body bias).
   * - RV-13
     - com holds about 137 fF with the n-well diode, so the 430 pH tail coil resonates at 0.75 of 2f0, and the filter estimate is worse than a plain capacitor.
     - high
     - Not built yet. Moving the wells off com raised com's resonance to 0.82 to 0.85 of 2f0 (pn, make corners); the coil's retune from a sweep of five points or more belongs to the tail-filter work.
     - Not yet covered; pn prints com_resonance_to_2f0 and filter_gain_db at every corner, and the stretch row tail_filter stays in signoff/pending.
   * - RV-14
     - The hold powers up near 0 V, below the regulation's follower, where vbr rails to vdd and the tail stays off. The first enable after power-up never starts the core.
     - high
     - While en is low the hold is preset through a PMOS switch to the tail level, a vss-referenced diode stack in the bias block that lies within +21 to -2 mV of the settled hold at the four corners. The powerup bench reproduced the failure on the circuit without the preset (hold at 10 mV after 1 ms, vbp at 1.05 V, no start).
     - Row startup_powerup (powerup at every corner: supply ramped from an all-zero state, en raised once the bias has settled, and a second run with en high through the ramp).
   * - RV-15
     - The phase-noise estimate ran only at slow and tt at band 2 and 0.6 V; at fast the core-current term alone reaches about -98.6 dBc/Hz.
     - high
     - pn runs at every corner at the setting that the push bench's search puts nearest 14 GHz, the plain variant at tt only. A project row holds -98 dBc/Hz at every corner; it misses at fast and tt (make corners, extracted core, model estimates) and stays in signoff/pending, with the next levers named there.
     - Row phase_noise_corners (pn at every corner in make corners).
   * - RV-16
     - osc, loopgain and restart found their operating points only through ngspice's transient fallback, while vbp and vvar settle with 80 and 27 µs.
     - medium
     - The fallback came from the hold, which floated while en was low. With the preset the hold has a driven path, and every operating point of osc, restart and loopgain converges by gmin stepping without the fallback. Nodesets alone did not save the en-low operating point at slow.
     - The run logs of osc, loopgain and restart in make corners, which carry no fallback note.
   * - RV-17
     - A trickle that holds the tail node at its oscillating level with en low also holds com there, and the idle pairs draw a fifth to a half of the core current.
     - high
     - The hold is preset from a bias-block level instead. The trickle device stays at 0.5/1 µm, tens of µA, far too weak to hold the tail node at its oscillating level; with en low the whole IP draws about 0.5 mA (osc, make corners), most of it the bias block.
     - osc prints idd_off_ma, the supply current with en low, at every corner.
   * - RV-18
     - The pairs' flicker term cannot fall to the first phase-noise budget by scaling and the filter alone; the pairs already hold about half of the tank.
     - medium
     - Not built yet: the tank scaled by N = 2 with the term budgeted at -109 dBc/Hz belongs to the phase-noise work.
     - Not yet covered; pn at tt prints every term, and phase_noise_typical and phase_noise_corners stay in signoff/pending.
   * - RV-19
     - Under the band-select bench's ±3% perturbation two bands can land within the count's error of each other, so a correct search may end on either.
     - medium
     - The testbench accepts either band where their distances from the target at mid-tune differ by at most twice the count's error (4 counts), and keeps the span rule as the hard check. The logic keeps the nearest band by count, as planned.
     - band_search (``python3 -m gaito.search``, in signoff run): the perturbed runs at every corner and both references. It also prints conflicts, the failed searches that no band could pass under both rules.
   * - RV-20
     - A stopped divided clock hangs a handshake in the band-select search, and a Gray count stopped at reset release reports a band anyway.
     - medium
     - fdiv's edges are counted in Gray code in its own domain, and the reference domain reads the count through a two-flop synchroniser READ_WAIT cycles after each window closes, with no handshake. A window count below MIN_COUNT (half the window, half the count of a 12.8 GHz carrier at 200 MHz) ends the search on band 2 with error raised.
     - band_search: the cases fdiv stopped in the middle of the first window, a quarter into the last window, and from before reset release, each ending with done, error and band 2, then a whole search once fdiv is back.
   * - RV-21
     - A previous lock may leave vtune at 1.1 V, and its settling to the hold voltage spoils the first window's count.
     - medium
     - The search waits SETTLE (1024) reference cycles after hold_vtune rises, stated in the README as the loop's settling requirement: vtune within 10 mV of 0.6 V, which a first-order hold with a time constant up to 1.31 µs meets at 200 MHz.
     - band_search: every target from vtune at 0.1 and at 1.1 V, with the behavioural oscillator's vtune settling at a 1 µs time constant while hold_vtune is high.
   * - RV-22
     - The core-current term multiplied the tail device's noise by df/dI per mA of core current, while a current injected at the tail device's drain moves the core current by only 0.677 of it at tt. The en switch's noise was subtracted whole, and the tank low term's transfer was not checked.
     - medium
     - pn injects DC currents of both signs at td, across the en switch and common-mode on the tank, and carries the tail device's and the en switch's noise by their own transfers; the tank low term's transfer from the mean impulse sensitivity is printed beside the common-mode injection.
     - pn at every corner prints td_mhz_per_ma, switch_mhz_per_ma, tank_low_mhz_per_ma and tank_cm_mhz_per_ma.
