Design failures
===============

Each entry records a circuit or bench that did not work, its cause and the fix.

Lane operating point with the demultiplexer clocked from the converter
----------------------------------------------------------------------

The first whole-lane transient stopped in its operating point: gmin stepping, source
stepping and the transient ramp all failed. Each block group converged on its own, and the
failure needed the interpolator, the converter and the demultiplexer together. The
converter is AC coupled and self-biased, so at DC the sampling clock sits at the trip
point, every latch of the divider is half open, and the Johnson counter has no isolated
solution for Newton to find.

The lane deck gives every node 10 Mohm to ground (``.options rshunt=1e7``), which lets
Newton find the operating point. The shunt moves no bias point by more than a millivolt.
A converter or divider with a defined state at DC would remove the need for it.

Limiter too slow at the slow corner
-----------------------------------

The first limiter (lvt devices, three inverters a side, 30 fF and 500 kohm input coupling)
gave 31 ps edges and 66% duty at ss_hot under an 80 mVppd input, because small lvt stages
are slow at 0.665 V. It now uses slvt devices and four inverters a side.

Limiter keepers loading the CTLE
--------------------------------

Cross-coupled keepers between the limiter's second-stage nodes made its input
non-capacitive and raised the second CTLE stage's peaking from 8.8 to 10.1 dB at ss_cold.
The keepers were removed, and the edges stay under 13 ps without them.

Limiter input coupling drooping over PRBS7
------------------------------------------

A high-pass corner near 75 MHz at the limiter input drooped over the long runs of PRBS7
and gave 8 to 10 ps of jitter on din at ss_hot. The coupling is now 50 fF and 1 Mohm
(about 20 MHz), which leaves 2 to 3.5 ps.

CTLE over-boost below Nyquist
-----------------------------

The first CTLE (1.1 kohm and 200 fF of degeneration, zero near 0.7 GHz) boosted 1 to 3 GHz
too much, and the eye width at plus and minus 13 mV was 0.73 UI at ss_cold. With 1.4 kohm
and 120 fF it is 0.80 UI at the same amplitude.

Termination trim short at ss_hot
--------------------------------

The first trim reached only 98.4 ohm at ss_hot because the switch resistance rises at the
slow corner. The trim now has a 0.36 mS LSB, a 65.5 ohm fixed leg and switches of 8 to 128
fins.

Edge measures counting from time zero
-------------------------------------

A CTLE bench's trig and targ measures counted edges from the start of the run, before the
input coupling had settled, and gave negative edge times. The measures now start after a
delay (``td``) past the settling.
