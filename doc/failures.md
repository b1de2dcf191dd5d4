# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. The
figures come from schematic runs of the named benches while designing (signoff sim, or the same
deck in plain ngspice with the kit's corner library), not from the model or a layout.

## Noise readings ten thousand times too high
A first .noise check of an input device gave microvolts per root hertz. Cause: ngspice's
onoise_spectrum and inoise_spectrum are already in V/sqrt(Hz), and the script took their square
root again. Fix: the budget squares the density before integrating, and its folding test works a
resistor-only stage by hand.

## Source follower in a noise bench
A PMOS fed from a current source at its source showed almost no gain to its drain and a huge
input-referred noise. Cause: the current source fixes the drain current, so the device acts as a
follower. Fix: device noise benches hold the source at a voltage and load the drain with a resistor.

## First bias reference far into strong inversion
At 5 uA per um of width (W/L = 2/1) the reference diode sat at 0.86 V of Vsg, which leaves the
opamp tails in triode at ss, 0 C, 1.3 V. Fix: 0.5 uA per um (W/L = 20/1), saturated from about
0.2 V of |Vds|.

## Opamp gain of 48 dB with short input devices
The first two-stage opamp for integrator 1 had its input pair at L = 0.5 and its mirror at
L = 2. The open-loop gain was 48 dB at tt and 32 dB at ff, 70 C. Cause: the narrow mirror sat
at 0.65 V of Vgs, which left the input pair 0.2 V of Vds, near triode, and at L = 0.5 its gm/gds
was below 10. Fix: wide lvt mirror devices at L = 1 (near 0.5 V), input pair at L = 1.5, and the
second-stage load at L = 2. int1_loop now reads 62.6 dB or more at every corner.

## Folded-cascode first stage over the power budget
A folded-cascode first stage carries the tail current twice, once in the pair and once in the
folding branch, and put the three amplifiers near 1.25 mW on their own. Fix: plain two-stage
Miller opamps with a mirror load and long devices for gain.

## Sampler charge gain 1% low
With R1 plus the source equal to R2 the sampler's charge gain read 0.991 at tt and 0.987 at
ff, 70 C, the same at +0.8 FS and -0.8 FS. Cause: over the +/-0.2 V swing each half's
amplifier, loaded by R2 and the sink, holds a large-signal gain near 450, and the summing node
error is multiplied by the noise gain of 3.3. Fix: R2 is drawn 0.95% longer than R1 plus the
source. The charge gain now reads 0.997 to 1.003 over the corners.

## Reset-phase margin against settling
A Miller zero resistor of 3.3 kOhm lifted integrator 1's reset-phase margin at ff, 70 C from 53
to 59 degrees, but the pole-zero doublet it left stretched the 200 mV step at ss, 0 C from 59 ns
to 75 ns. Fix: the second stage went from 72 uA to 90 uA, which moves the output pole out in
the reset phase, and Rz settled at 8 um (near 3 kOhm). The margin is 60 degrees and the step
settles in 36 ns.

## Loop benches could not break the loop
The integrator and sampler cells joined each amplifier's output to its network inside the cell,
so a bench could only probe a copy of the half-cell, which signoff does not supply. Fix: each
cell brings the amplifier outputs (AP, AN) and the network outputs out as separate ports, and
dsm_top joins them. The loop benches insert the Tian probe between the two.

## Settling measure read the wrong phase
int1_step counted PH2 edges from time zero, but PH2 starts high, so its third fall came before
its third rise and the measure had no interval. Fix: the end of the integrating phase is the
first fall of PH2 after the step's start.

## Power measure not seen by the control block
The modulator deck's .meas lines for the supply currents ran after the control block, so
power_mw had no operands and the whole run was void. Fix: the averages are measured inside the
control block after the transient.

## Input-referred offset over 5 mV
With mismatch, 8 samples of int1_offset read 2.9 mV to 17.0 mV (sigma 4.5 mV) against the
5 mV row. Cause: the sampler amplifier is not auto-zeroed, and its input pair (96 um2 a device)
and mirror (56 um2) reach the input multiplied by the noise gain of 3.3. Larger devices load the
summing node, whose pole already sits near 40 MHz against 6 kOhm. Fixed since: current sinks
set the noise gain to 2 (so the pair's offset reaches the input once), the pair is 192 um2 a
device, the mirror loads are degenerated and R1 and R2 are 970 um2 each (Input-referred offset
over mismatch).

## Current sinks at the sampler's summing nodes: start-up too slow
To cut the sampler's noise gain from 3.3 to 2, the sink resistors were replaced by degenerated
NMOS current sinks (45 uA a half), biased from a small loop that forces VICM across a poly
reference resistor, so the tracked level still follows the poly sheet. With a 300 um2 input pair
and 10 kOhm resistors, int1_offset read 0.24 mV to 3.28 mV over its 8 samples (sigma 1.1 mV) at
tt, the charge gain 0.999 to 1.001 and the power 1.06 mW. cm_startup then read 4.2 us to 5 us
against 2 us. Cause: the sink bias starts only once the PMOS bias line is up and its loop has
slewed its compensation capacitor, and until then the sampler tracks near 0 V. Integrator 1
integrates that common-mode error and its feedback removes it at about 0.9 a cycle. Three
attempts on the sink bias did not hold every corner:

1. 2 uA in the error amplifier, 1 pF of compensation and a 10 uA gate branch: 3.6 us to 4.0 us.
2. Compensation split between VDD and VSS (half each), so the gate starts near its final value:
   the gate overshoots while the supply ramps, 4.0 us to 4.8 us.
3. The same split at 0.38 and 0.25 of the capacitance to VDD: 3.2 us to 3.8 us, then 0.56 us at
   tt and 1.83 us at ss, 0 C, 1.3 V, but no settling at ff, 70 C, 1.5 V.

Fixed since, in the sampler now built: the sink bias's error amplifier has a degenerated pair
(8 uA with 0.8 pF at its output), so it slews at start-up at the rate its loop bandwidth allows,
and it drives a current stage and a PMOS mirror rather than the sinks' gates, whose 4.7 pF then
hang on the replica's low impedance outside the loop. The tracked level reaches 0.43 V by 1.0 us
to 1.4 us of a 1 us supply ramp, and cm_startup is met at every corner once integrator 2's common
mode recovers faster (below).

## Sampler ringing in track with a small Miller zero resistor
With the sinks above and a 2.5 pF Miller capacitor, sampler_track read a charge gain of 0.938 at
tt, although a DC operating point gave 0.998. Cause: with Rz near 1.4 kOhm the track phase, loaded
by Cs1 into integrator 1's resetting X, rang near 10 MHz and was still 6% off at the end of
phi1, while sampler_loop's small-signal margin read 60 degrees. A larger Rz damped it, but its
pole with the 180 um by 1.5 um second-stage gate cut the reset-phase margin to 37 degrees at ss,
0 C, 1.3 V. Fix in that design: M6 at L = 1 and Rz near 2.7 kOhm. The loop benches alone do not
show the coupled ringing, so sampler_track's charge gain is the figure that guards it.

## Sampler charge gain low at ff, 70 C from R2's load
With 10 kOhm resistors the charge gain at ff, 70 C read 0.993 even at DC. Cause: R2 loads the
amplifier's output, so the second stage's gain is only about gm6 R2, near 8 at 60 uA. Fix in
that design: 90 uA in the second stage and R2 centred over the corners.

## Noise far above the budget
The noise bench reads 104.7 uVrms in band at tt (dynamic range estimate 70.5 dB against 76 dB),
where the budget gave 54.6 uVrms. Integrator 1's amplifier gives 86 uV of it and the sampler 55
uV. Cause: the budget took a noise factor of 1 for each amplifier, while the .noise runs show
the lvt mirror devices, near weak inversion, adding about as much as the input pair and more, so
the frozen noise is three to four times the budget's in power. Three attempts on the noise bench,
at tt:

1. The sampler with current sinks (noise gain 2, above): 97.9 uV, 71.1 dB.
2. Integrator 1's mirror at low gm (10 um by 4 um): 93.8 uV, 71.5 dB.
3. The same with 0.4 pF of common-mode capacitance on each X in place of 0.6 pF: 90.5 uV,
   71.8 dB, and cm_startup is then over 2 us (an earlier record).

Reaching 76 dB needs about half the noise voltage. With C_X/Cs1 near 3.3 that is four times
integrator 1's Cc at the same bandwidth, so four times its input gm and current, about 0.7 mW
more against the 1.2 mW row, or a redesign of the first stage (a larger Cs1 with the capacitor
ratios scaled). The row stays pending and unmet with its best figure.

## Wrong DAC decisions at ff, 1.5 V, 70 C with a longer non-overlap gap
With the clock generator's delay inverters at L = 1.65 (gap 3.97 ns at ff_hot, against 3.41 ns
at L = 1.5), the whole modulator at ff_hot read 15 DAC-order errors and a density of 0.352, both
rows met before. The reset-release flip-flop (the kit's dfrtp_1 clocked by PH1B, D tied high,
RESET_B high) dropped its output as PH1B fell in 15 cycles of 256, which asserted RSTI and cleared
latch L2 and both integrators for a cycle.

Cause: the simulator, not the circuit. The modulator deck ran the trapezoidal rule with a 1 ns
largest step. A trace of the cell's inner nodes at one failing edge (ff_hot, L = 1.65, integrator 1 extracted)
shows a single 0.36 ns step across the whole fall of PH1B. Within it the clock buffer inside the
cell swung rail to rail, the slave node fell from 1.5 V to 0.15 V while the master still held
1.5 V, and the keeper then latched the wrong level. With D high and RESET_B high there is no
path that pulls the slave low, and every node rang afterwards with the alternating sign of
trapezoidal ringing. The gap only moved the edge to another point of the step sequence, so
L = 1.5 hid the fault rather than mending it. The same run with Gear integration gave 0 errors
and 0.3047, and the reset-release bench, which steps at 0.2 ns at most, gave 0 errors at both
lengths. The trapezoidal rule with a 0.2 ns largest step had not finished the modulator run after
the bench's 20 minutes, so finer steps are no fix for the long decks.

Fix: every deck that runs the clock generator or the logic at 1 ns steps (modulator, cm_startup,
int1_offset, sampler_track and the model's block decks) uses Gear integration, and the
reset_release bench, a row of our own at every corner, counts the cycles in which RSTI or L2
moves when it must not. The delay inverters stay at L = 1.5. The record of both lengths is in
Reset release.

## A false third harmonic in the model at ss_cold
The first model run gave an SFDR of 79.3 dB at ss_cold with its largest spur at bin 39, the third
harmonic, against 93 dB at tt and ff_hot. Setting each parameter to its ideal value in turn
showed that integrator 1's integrating residue did it: -1.2e-3 at 0.05 FS steps and +1.9e-4 at
0.2 FS, a table that bends the transfer of small steps. Cause: the nominal run's shortfall against
the settled map also held a part in proportion to the state and a constant, which the table could
only express as residues of the small steps divided by those steps. Fix: the residue fit carries a
constant and a term in the state, and the latter moves integrator 1's leak to the nominal clock's
(model bench, replayed on the same transistor runs: 81.7 dB at ss_cold).

## Agreement bench stopped on a recovered operating point
At ss_cold the agreement bench stopped on "Dynamic gmin stepping failed" in the modulator's log,
although true gmin stepping completed right after it and the modulator bench itself passed. Cause:
the bench checked the log with the noise bench's reader, which fails on every warning. Fix: it uses
the characterisation's reader, which passes that warning only when a later stepping method
completes.

## Release cycle's DAC1 at ff, 1.5 V, 70 C with high R and C
At this crossing the model bench stopped because, in its loop deck at the nominal clock,
integrator 1's DAC applied +1 in phi2 of the release cycle, where L2 must still hold the reset
decision of -1 (the same deck at twice the period was right). Cause: most likely the same
trapezoidal ringing as in Wrong DAC decisions at ff, 1.5 V, 70 C, since this deck too steps at
1 ns through the logic. The failing edge was not traced again, so the cause rests on two runs.
With Gear integration in the model's block decks the model bench ran through at this crossing
(signoff sim corners/crossings.toml model --corner ff_hot_highrc), and the reset-release bench,
at 0.2 ns steps, reads 0 errors there with the circuit unchanged.
## Integrator 1's low-voltage mirror off balance by 31 mV
This and the three entries after it were met on working copies of the redesign in Front-end
redesign for noise and offset, whose fixes are in that record and not yet in the circuits. The
first cut of the low-voltage mirror (regular nfet loads at 5.3 um by 2 um, level-shift diode
at 1 um by 2 um fed with 2 uA) put X at 0.381 V in reset at ff, 1.5 V, 70 C (int1_loop's
operating point), 31 mV above VICM, and the reset margin at 50 degrees. Cause: the narrow diode
needed 0.66 V of Vgs with its source at D1, so D1 sat at 0.20 V against D2's 0.47 V, and the
diode's 2 uA flowed through M3 alone. Fix: the diode at 8 um by 1 um (D1 near 0.37 V to 0.46 V over
the corners) and M3 drawn 5% wider than M4 for the diode's current. The reset now leaves about
4 mV, which the reset cancels with the rest of the amplifier's offset.

## Common-mode capacitors shorted to VICM pulled VICM down
With integrator 1's common-mode capacitors held at VICM in reset, cm_startup never settled at
ss_cold or ff_hot (schematic), O1 sat near 0.36 V and the loop ran away after 3 us. Cause: each
reset dumps Ccm (O1 - VICM) from all four capacitors into VICM, about 0.5 pC a cycle or 2.5 uA on
average, and VICM comes from a divider of about 45 kOhm, so it fell by about 0.1 V and took the
sampler's tracked level with it. Fix: each capacitor is shorted from its switched plate to its own
output in reset, so the charge goes into the amplifier outputs and no charge from X's reset noise
is kept on it.

## Integrator 2's common mode slower than the start-up row at tt
With integrator 1 at 8 pF, cm_startup at tt read 2.03 us on the schematic. The trace showed
integrator 1 settled and integrator 2 still 25 mV high, falling by 0.78 a cycle, because it starts
from integrator 1's slower common-mode recovery. Fix: integrator 2's common-mode capacitors at
0.3 pF each with its level shift at 0.0725 pF (1.05 us at tt), and its Miller capacitor at 0.75 pF,
since the doubled capacitors took int2_pm_reset to 54.5 degrees at ff_hot (62 degrees now).

## Integrator 1's common mode slow on the extracted netlist at ss_cold
With the redesigned integrator 1 drawn, cm_startup at ss_cold read 2.03 us (1.64 us on its schematic). The trace
showed integrator 1's common mode 70 mV high as the ramp ends and falling by about 0.88 a cycle,
against 0.8 that Ci1 and 2 pF of common-mode capacitance give on paper. Fix: three 0.5 pF units
for each common-mode capacitor (1.44 us on the schematic), with CL at one array unit so that the
outputs sit near 0.42 V. Not fixed: that copy, redrawn, settled its step in 83.4 ns at ss_cold
(extracted) against 80 ns.

## Sampler charge gain low with a feedback capacitor across R2
A sampler with current sinks and 1.1 pF across R2 (Front-end redesign for noise and offset) read
a charge gain of 0.978 at tt and 0.943 at ss_cold with Cs1 at 2 pF, where it had read 0.9999 to
1.0002 at tt into the built 1 pF. Cause: R2 and the capacitor set a track time constant near
20 ns, so 90 ns of track leave a fixed fraction of each step, and the heavier load slows it more.
Cutting the capacitor to 0.13 pF let the track ring, and the gain read 0.940 at ff_hot. Not fixed:
the redesign is not in the circuits.

## Integrator 2's common mode after the sampler's sinks came up faster
With the current sinks biased as in Current sinks at the sampler's summing nodes (now fixed),
cm_startup read 1.25 us at tt, 2.03 us at ss_cold and 2.42 us at ff_hot (schematic). The trace
showed integrator 1 inside 0.45 V +/-10 mV from about 1 us, while integrator 2's common mode dipped
to 0.374 V as integrator 1's fell quickly and recovered by only 0.8 a cycle. Fix: integrator 2's
common-mode capacitors doubled to 0.3 pF each, its level shift with them (0.086 pF), and its Miller
capacitor at 0.75 pF for its reset-phase margin: 0.17 us, 1.25 us and 1.44 us.

## Sink bias off by 17 mV at ff, 70 C
The first sink bias held its node N 8 mV above VICM at tt and 17 mV at ff, 70 C, so the tracked
level read 0.462 V there. Cause: the error amplifier's output D, which drives the current stage,
sat about 0.1 V from its mirror's diode E, and the degenerated pair has too little gain to hide the
mirror's unequal drains. Fix: the current stage at the mirror's current density (2.5 um by 2 um),
so D sits at E. N is now within 0.3 mV of VICM, and the replica's resistor is drawn 2.9% long to
centre the tracked level (0.444 V to 0.450 V).

## Sampler gain and charge gain with degenerated loads at ff, 70 C
0.1 V across resistors under the sampler amplifier's mirror loads cut the offset (sigma 2.4 mV
against 3.4 mV over 200 DC mismatch draws), but at ff, 70 C D1 rose to 0.60 V against a tail at
0.72 V, and the second stage's gate D2 sat 0.1 V below D1. sampler_track read a charge gain of
0.982 and sampler_loop a gain of 60.0 dB there. Fix: 0.05 V of degeneration, and M6 at 1.75 times
the loads' current density (96 um by 1.5 um) so that D2 sits near D1: gain 60.6 dB, charge gain
0.997 to 1.003 over the corners.

## Sampler track ringing from the input pair's gate
With the 192 um2 pair, sampler_loop's track margin fell to 57.7 degrees at ff, 70 C, and the
model's sampler curve there read a cubic term of -0.0053 (the design before it: -0.0004), so its
SFDR row read 76.4 dB against 80 dB. The tracked difference undershot by 87 mV 40 ns into phi1
and was still 11 mV from its final value 16 ns before phi1 fell. Cause: about 1.1 pF of gate at
the summing node against R1 || R2 = 10 kOhm puts a pole near 15 MHz, at the loop's crossover.
Fix: 0.5 pF across R2, whose zero sits on that pole (CF R2 near C_S R1 || R2): track margin 78
degrees at ff, 70 C, cubic -0.0006. 0.7 pF damped it as well but left an R2 CF tail that took the
charge gain to 0.991 at ss, 0 C, and R2 is drawn 0.15% longer to centre the charge gain over the
corners.

## Comparator losing its decision after the strobe at ff, 70 C
With the kit's mismatch on, one of 8 samples of the comparator bench at ff, 1.5 V, 70 C turned D
over 30.5 ns after a strobe, and in the whole modulator at ff, 70 C two of 8 samples did it in most
cycles, so both integrators ran to the rails. Cause: the gate logic turns the tail off once qa or
qb falls, before the NMOS latch has regenerated. dp and dn then sink together to about 0.45 V,
XM17 and XM18 turn off, and the low node of the rail latch floats at 0.5 V to 0.75 V against the
lvt pfets' leakage, a few tenths of a uA each at 70 C. The NMOS latch then settles on its own
mismatch, at times the other way, and tips the rail latch over. Fix: each rail-latch node drives
a small inverter that turns on a long foot beside XM17 or XM18, so the rail latch holds the
decision statically from the time its low node passes 0.70 V to 0.87 V until the precharge. Over
8 mismatch samples at the three sign-off corners and at ff, fs, sf and ss at 70 C (plain ngspice
with the kit's corner library), D no longer moves after the decision, and the low node stays
below 0.1 of the supply 10 ns after the strobe (0.75 before). The whole modulator at ff, 70 C,
1.5 V and 1.3 V, then reads a density of 0.3125 over 64 cycles in all 8 samples, and every move
of D falls within 0.6 ns of the decision instant (signoff sim of a 64-cycle copy of the modulator
bench). At fs, 70 C a 1 mV input still takes 5.3 ns to 6.4 ns to decide, as before; fs is not a
sign-off corner, and the decision-time row holds at the three that are.
