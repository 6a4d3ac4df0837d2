Offset trim for channel B (proposed, not built)
===============================================

The offset difference between the channels is 2.39 mV one sigma on the sampling
testbench's 20 fixed-seed samples, against 0.1 mV. Nearly all of it is the
channel charge of the steering and summing-node switches and its mismatch, and
for a fixed on-resistance that charge error cannot be sized down 20 times (see
the design-failure notes). The offset difference alternates sample by sample, so
it is a tone at fs/2 whatever the gain trim does, and the +FS gain search trims
it as gain. This change trims B's offset at reset, ahead of the gain search, so
that the residual offset difference in the output is below 0.1 mV one sigma. It
was reviewed before any of it was built, and the review's fixes (O1 to O9 in the
design review) are part of it below.

Circuit
-------

An offset trim array is added on channel B's top plates, beside the gain trim
array. It has 7 bipolar bits per side behind a series capacitor, built like the
gain trim array from 2 fF units. Each bit's bottom plate sits at vcm while B
tracks and moves to vcm plus or minus a reference step when B's hold begins, the
sign set by the bit and opposite on the two sides. The step comes from the
divider that sets vcm, so it follows vcm over temperature. The divider behind
the series capacitor leaves 0.05 V of effective swing per unit, so one LSB is
0.2 mV of differential output, and the range is about plus and minus 12.8 mV.
Channel A carries a half-LSB cell and no switched bits, so a rounding search
leaves at most half an LSB.

The bit's p and n switches share one gate, and the offset code is latched on the
rise of trk_b, so a code change never lands inside B's hold.

The gain trim injects charge in proportion to the input minus vcm, which is zero
at zero input, and the offset trim injects a constant charge. The two searches
therefore do not interact.

Calibration
-----------

cal_fsm runs two successive-approximation searches after reset release: the
offset code with a zero input made inside the circuit, then the gain code at
+FS, as today. During the offset search both channels' input switches stay open
and their bottom plates track vcm through matched switches of their own, so the
input source keeps +FS throughout and needs no signal from the IP. A search that
ends at either end of its range raises a flag beside cal_done.

The comparator votes in both hold phases: a second preamplifier, with its inputs
crossed so that both report B above A, has its own latch. A majority of five
then takes 8 cycles of clk a bit, and the 13 bits take about 116 cycles with
reset synchronisation, within the specification's 128.

Verification
------------

The top testbench reads the trimmed offset difference and its fs/2 tone on the
four mismatch samples, the offset code, the flag, and the calibration cycles.
The sampling testbench keeps reading the untrimmed offset difference, which the
change does not alter. The logic testbench checks both searches, the rounding,
the flag and the code latch.
