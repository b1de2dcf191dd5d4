# Reset release

While RST_N is low, the logic holds run1 and run2 low. RSTI (the inverse of run1) closes both
integrators' reset switches and holds latch L2 at y = -1, and RSTC (the inverse of run2) holds the
comparator in reset with D set. run1 is the kit's dfrtp_1, clocked by PH1B with D tied high, so
RSTI falls at the first fall of PH1 after RST_N rises, in the gap before phi2 of that cycle (the
release cycle). Integrator 1 then integrates the sampler's charge against y = -1, and the
comparator is released at the next rise of PH1. After the release RSTI must stay low for good,
and L2 may only follow D while PH1 is high.

## Bench

benches/reset_release.sp runs the bias cell, the clock generator, the comparator and the logic on
transistors. CLK comes through 100 Ohm with 1 ns edges, RST_N rises in phi2 of cycle 4, and the
run lasts 70 cycles. The phases carry the gates of every switch that they drive in the sampler and
both integrators, and the DAC controls and RSTI carry their switches. The comparator's inputs are
two square waves of 3 and 7 cycles through 1 kOhm, which step at the start of phi1 as integrator
2's output does, so the decisions follow a 21-cycle pattern. The deck uses Gear integration with
steps of 0.2 ns at most, fine enough to resolve the cells' own edges.

benches/reset_release_post.py counts the cycles (from one rise of PH1 to the next) in which any
of these fails, and the row reset_release holds that count to 0 at every corner:

| Signal | Must |
|---|---|
| RSTI | be high when RST_N rises, fall once between the release cycle's fall of PH1 and the next rise of PH2, then stay low |
| L2 | be low when RST_N rises and hold through the release cycle |
| L2 | after that, move only while PH1 is above 10% of the supply |

The run must also hold at least 64 cycles after RST_N rises. One run takes about 2 minutes of
one thread.

## Runs outside sign-off

The crossings come from `signoff sim corners/crossings.toml reset_release` and the delay
inverters at L = 1.65 from `make gap165`, which copies the tree, lengthens the 16 delay inverters
of the clock generator and runs its gaps, the reset release and the whole modulator. Both are
schematic runs of the logic and the clock generator. The gaps at L = 1.5 are the clkgen bench's
in the sign-off run and in Crossings of the ranges.

| Corner | errors, L = 1.5 | errors, L = 1.65 | gap phi1 to phi2 / phi2 to phi1, L = 1.5 | the same, L = 1.65 |
|---|---|---|---|---|
| tt | 0 | 0 | 4.3 / 4.4 ns | 5.01 / 5.08 ns |
| ss_cold | 0 | 0 | 6.2 / 6.3 ns | 7.13 / 7.22 ns |
| ff_hot | 0 | 0 | 3.4 / 3.5 ns | 3.97 / 4.03 ns |
| ss, 1.3 V, 70 C, high R and C | 0 | 0 | 6.45 / 6.55 ns | 7.53 / 7.64 ns |
| ff, 1.3 V, 70 C, low R and C | 0 | 0 | 4.32 / 4.40 ns | 5.06 / 5.14 ns |
| ss, 1.3 V, 0 C, low R and C | 0 | 0 | 6.17 / 6.26 ns | 7.13 / 7.22 ns |
| ff, 1.5 V, 70 C, high R and C | 0 | 0 | 3.41 / 3.47 ns | 3.97 / 4.03 ns |

Every run read 65 cycles after the release. At L = 1.65 the whole modulator at ff_hot, which
read 15 DAC-order errors and a density of 0.352 with the trapezoidal rule, reads
0 DAC-order errors and 0.3047 with Gear integration, the same as at L = 1.5.

Both lengths keep the gap within 3 ns to 8 ns at every corner and crossing. L = 1.5 leaves
0.41 ns above the 3 ns minimum at ff_hot and 1.45 ns below the 8 ns maximum at ss, 1.3 V, 70 C,
and L = 1.65 leaves 0.97 ns and 0.36 ns, so the clock generator stays at L = 1.5. The cause of the
earlier failure, trapezoidal ringing in the simulator, is in Design failures.
