Autoranging state machine (range_fsm)
=====================================

range_fsm (rtl/range_fsm.sv) chooses the feedback capacitor of the later
bank from two comparators on the output. It is synthesisable SystemVerilog,
placed and routed by the kit's OpenROAD flow (flow/), and checked by a
self-checking testbench and a reset test in Icarus (rtl/tb/), which the
``logic`` bench runs. The comparators and the capacitor bank are not built
yet. This description is the one reading that the RTL, the testbench and
those later blocks follow.

The later feedback bank offers Cf = 5 pF, 50 pF and 150 pF. Two comparators
watch the output of the integrate phase and report how far it lies from the
virtual ground, in either direction, because OUT swings both ways about VCM.

Ports
-----

========  =========  ==========================================================
Port      Direction  Meaning
========  =========  ==========================================================
clk       input      the readout's CLK; the state changes on its rising edge
rst_n     input      asynchronous reset, active low
over      input      asserted when abs(VOUT - VCM) > 0.42 V
under     input      asserted when abs(VOUT - VCM) < 0.035 V
cf_sel    output     one-hot bank select: 3'b001 is 5 pF, 3'b010 is 50 pF,
                     3'b100 is 150 pF
range     output     2'd0 for 5 pF, 2'd1 for 50 pF, 2'd2 for 150 pF; 2'd3 is
                     never produced
========  =========  ==========================================================

Thresholds
----------

The over threshold of 0.42 V lies above the largest in-range output (0.41 V
from VCM at ff_hot) and below the clipped output, which stays within 0.15 V
of a rail and so lies 0.45 V or more from VCM. An output that clips at
either rail therefore asserts over, never under.

The under threshold must be less than the over threshold times the smallest
ratio between neighbouring capacitors (5/50), which is 0.042 V. With 0.035 V
an output that just asserted over on 5 pF reads at least 0.042 V on 50 pF, so
it cannot assert under and bounce back. The same holds between 50 pF and
150 pF with more margin.

Timing
------

over and under must be valid at the rising edge of clk, which is the
sampling instant at the end of the integrate phase. The value of range just
before a rising edge names the capacitor of the sample taken at that edge.
The new cf_sel takes effect from that edge, during the reset phase, when S_P
holds both plates of Cf at VCM, so the bank switches carry no signal charge.

Transitions
-----------

Reset puts the machine in range 2 (150 pF), so the first sample after power-up
cannot clip. over has priority where both inputs are asserted, which the
thresholds rule out in normal operation.

=============  ====  =====  ============
range (state)  over  under  next range
=============  ====  =====  ============
0 (5 pF)       1     x      1
0 (5 pF)       0     x      0
1 (50 pF)      1     x      2
1 (50 pF)      0     1      0
1 (50 pF)      0     0      1
2 (150 pF)     1     x      2
2 (150 pF)     0     1      1
2 (150 pF)     0     0      2
=============  ====  =====  ============

Worked case
-----------

With Cf = 5 pF and Cx - Cref = -4 pF, the ideal output is 0.6 - 0.72 V and
OUT clips near 0.15 V. abs(VOUT - VCM) is then 0.45 V, so over is asserted
and the machine moves to 50 pF, where the output is 0.528 V. That is 0.072 V
from VCM, inside both thresholds, so the machine stays at 50 pF.
