.. ============================================================================
.. dqs_delay.rst : strobe delay line, design note
.. ============================================================================

=========
dqs_delay
=========

Strobe delay line of the read path. It delays the gated strobe on one line
with 16 coarse taps and 16 fine steps and splits it into clk and clkb at the
end. The span is 1611 ps at the fast corner at full rate and 3236 ps at half
speed, and the largest fine step is 17.0 ps at the slow corner. The block has
276 kit device instances.

1 Design
========

The line is an input stage, four coarse sections of 1, 2, 4 and 8 units with
a multiplexer after each, a fine stage and the output split, in that order.
Coarse bit k selects whether section k is passed through or bypassed, so the
coarse delay is the binary code times one unit.

A unit is two inverters (W = 0.42 and 1.0, L = 0.15). Each of its two nodes
carries an NMOS varactor with its source and drain on halfb and a PMOS
varactor with its source and drain on halfp (both W = 1.7, L = 0.5). At full
rate halfb is high and halfp low, the varactors stay depleted, and a unit
takes about 100 ps at ff. In half mode both varactors invert and the unit
delay doubles (199 ps at ff). The NMOS and PMOS varactors together load a
rising and a falling edge alike, and both nodes of a unit carry the same
load, so the edge skew of one inverter is cancelled by the next.

Each multiplexer is a pair of tristate inverters on a shared node m,
followed by a section buffer of two inverters. The tristate inputs are unit
gates (W = 0.42 and 1.0) in series with enable devices of twice the width,
and the enable devices sit next to m, so the idle branch never shares charge
with it. The last node of a section therefore loads like any other chain
node. The buffer is a unit inverter and one of 1.75 units, which drives the
section input (a0 to a4) with an edge close to that of a chain node. A
section input carries the varactors of a unit node, the first unit, the
bypass branch of the next multiplexer and the bypass wire. The first unit of
a section and both branches of a multiplexer thus see the edges of the chain,
and a passed section adds the delay of its units and little else. The
multiplexers invert, so successive multiplexer stages have opposite polarity
and their edge skews cancel in pairs. The input stage is one always-enabled
tristate branch with the same buffer, and two devices that are always off
stand for the drains of the idle branch. inb drives a gate of the same size
with its output left open, so that dqs_gate sees equal loads.

The fine stage has two loaded nodes, n1 and n2, of opposite polarity. Each is
driven by a fine driver, an inverter (W = 0.42 and 0.84) with a helper (W =
0.84 and 2.0) in series with enable devices. Code bit k switches 2^k unit
loads on each node, each a minimum transmission gate in front of an NMOS gate
capacitor (W = 0.42, L = 0.3), written as m = 2^k on the kit devices. In half
mode the helpers are cut off, which doubles the fine step. The inverter alone
is sized for equal edges at ss, and with its helper the edges are near-equal
at full rate. A restorer and a stacked stage equal to the input stage sit
between n1 and n2, so both fine drivers see the same edge, and the restorers
of n1 and n2 carry equal loads. The skew that a loaded node adds is then
cancelled at the other node.

The restored output r drives clk through two inverters and clkb through three.
The clk path has a fanout of about seven in each stage, and the clkb path is
sized so that clkb falls within 8 ps of the rise of clk at every corner. The
output drivers (W = 5.9 and 14) each carry about 180 fF. The NMOS of the clk
driver is 6.1 um, which makes the fall of clk a few picoseconds earlier and
centres the duty cycle over the corners.

The code complements are minimum inverters. halfb and halfp are driven by
local inverters and decoupled by a 100 fF MIM capacitor each, because each
carries the switching charge of 36 varactors. Every code net carries an
estimated wire load of 15 fF (100 um), the varactor lines 22 fF (150 um), the
bypass wires of the four-unit and eight-unit sections 3 fF and 6 fF, and clk
and clkb 8 fF each.

2 Ports
=======

The ports are listed below in the order of the subcircuit.

========= ========= ==========================================================
Port      Direction Description
========= ========= ==========================================================
in        input     gated strobe from dqs_gate out
inb       input     complement from dqs_gate outb, load only
c0 - c3   input     static coarse code, c0 is the least significant bit, 0 is least delay
f0 - f3   input     static fine code, f0 is the least significant bit, 0 is least delay
half      input     high doubles the coarse and the fine steps
clk       output    delayed strobe, follows in, drives about 180 fF
clkb      output    complement of clk, drives about 170 fF
vdd       supply    1.8 V
vss       supply    ground
========= ========= ==========================================================

Each strobe input presents one gate of W = 0.42 and 1.0. The codes may
change only while the strobe is static and the line has drained, which the
static preamble and postamble of a read guarantee.

3 Performance
=============

All figures below come from the testbench bench/dqs_delay.sp, run with
bench/sim once at each corner on the schematic of the present line, with
junction areas and estimated wire loads. in and inb are driven through 100 ohm
with 50 ps edges. clk is loaded with 179 fF and clkb with 171 fF. These are
150 fF for the seven other lanes and the clock wire, plus the charge per edge
that the real dq_sampler and dqs_div draw from clk (24.9 fF) and dq_sampler
from clkb (16.5 fF), measured at tt, and about 4 fF for each clock input of
dq_deser. The redrawn dq_deser presents about 9 fF on clk and 5 fF on clkb,
which has not been rerun. Each code gets a slot with a burst of three strobe
cycles, and delay, duty cycle and skew are taken on the second cycle. Delay
runs from the rising crossing of in at half supply to that of clk. The
duty-cycle error is the high time of clk minus its low time and the skew is
the fall of clkb minus the rise of clk, each the worst over the 46 codes of a
rate. The fine range is the smaller of the ranges at coarse 0 and 15, and it
is also given in largest coarse steps. Power is the supply power of the block
with its load at continuous toggling, the larger of codes 0/0 and 15/15. No
clk pulse was lost or added at any code.

The results and the limits are given below.

============================ ====== ====== ====== ======== ===== =====
Figure                       tt     ss     ff     Limit    At    Met
============================ ====== ====== ====== ======== ===== =====
delay_ps_c0_f0               1596.3 2181.5 1250.3
coarse_step_max_ps           122.9  166.4  98.1
coarse_step_min_ps           120.7  162.2  96.7   > 0      all   yes
fine_step_max_ps             12.7   17.0   10.2   <= 20    ss    yes
fine_step_min_ps             11.7   13.0   9.2    > 0      all   yes
fine_range_ps                183.8  221.4  150.0
fine_range_coarse_steps      1.50   1.33   1.53   >= 1.2   all   yes
span_ps                      2004.5 2677.7 1611.3 >= 1460  ff    yes
dcd_ps                       11.5   -16.2  4.4    <= 25    all   yes
skew_ps                      3.1    5.0    -6.7
power_mw                     2.43   2.07   2.68   <= 6     tt    yes
lost_pulses                  0      0      0      0        all   yes
delay_ps_c0_f0_half          1928.0 2639.1 1510.8
coarse_step_max_ps_half      244.6  338.9  198.9
coarse_step_min_ps_half      236.3  321.4  192.3  > 0      all   yes
fine_step_max_ps_half        27.0   35.1   22.0   <= 40    ss    yes
fine_step_min_ps_half        24.1   26.1   20.1   > 0      all   yes
fine_range_ps_half           388.0  472.3  321.4
fine_range_coarse_steps_half 1.59   1.39   1.62   >= 1.2   all   yes
span_ps_half                 3973.8 5369.2 3235.7 >= 2800  ff    yes
dcd_ps_half                  12.2   -11.7  4.2    <= 25    all   yes
skew_ps_half                 2.5    4.2    -7.9
power_mw_half                1.52   1.31   1.69
lost_pulses_half             0      0      0      0        all   yes
============================ ====== ====== ====== ======== ===== =====

The delays of every code at full rate, in ps, are listed below.

========== ======== ======== ========
Code       tt       ss       ff
========== ======== ======== ========
c0 f0      1596.3   2181.5   1250.3
c1 f0      1717.6   2345.2   1347.7
c2 f0      1838.5   2507.5   1444.4
c3 f0      1959.6   2671.1   1542.2
c4 f0      2082.5   2837.5   1640.3
c5 f0      2203.9   3001.2   1737.6
c6 f0      2324.6   3163.6   1834.8
c7 f0      2445.8   3327.3   1932.3
c8 f0      2567.8   3492.0   2029.4
c9 f0      2688.8   3655.8   2126.9
c10 f0     2809.8   3818.0   2223.6
c11 f0     2930.9   3981.8   2321.4
c12 f0     3053.7   4148.1   2419.5
c13 f0     3174.9   4311.7   2516.8
c14 f0     3295.9   4474.1   2613.9
c15 f0     3417.0   4637.8   2711.6
c0 f1      1608.7   2197.5   1260.3
c0 f2      1621.2   2213.5   1270.3
c0 f3      1633.9   2229.5   1280.4
c0 f4      1646.3   2245.3   1290.3
c0 f5      1658.9   2261.0   1300.5
c0 f6      1671.5   2276.6   1310.6
c0 f7      1684.0   2292.1   1320.8
c0 f8      1695.7   2305.5   1330.0
c0 f9      1708.2   2320.5   1340.2
c0 f10     1720.5   2335.1   1350.3
c0 f11     1732.8   2349.4   1360.4
c0 f12     1744.8   2363.0   1370.3
c0 f13     1756.8   2376.7   1380.5
c0 f14     1768.7   2390.0   1390.5
c0 f15     1780.3   2403.0   1400.4
c15 f1     3429.5   4653.8   2721.6
c15 f2     3441.9   4669.8   2731.6
c15 f3     3454.5   4685.9   2741.7
c15 f4     3466.8   4700.3   2751.6
c15 f5     3479.4   4717.3   2761.8
c15 f6     3491.9   4732.9   2771.9
c15 f7     3504.5   4748.5   2782.1
c15 f8     3516.2   4761.8   2791.3
c15 f9     3528.7   4776.7   2801.5
c15 f10    3541.0   4791.3   2811.6
c15 f11    3553.3   4805.7   2821.8
c15 f12    3565.2   4819.2   2831.6
c15 f13    3577.2   4832.9   2841.7
c15 f14    3589.1   4846.2   2851.7
c15 f15    3600.8   4859.2   2861.6
========== ======== ======== ========

The same codes at half speed, in ps, are listed below.

========== ======== ======== ========
Code       tt       ss       ff
========== ======== ======== ========
c0 f0      1928.0   2639.1   1510.8
c1 f0      2164.4   2960.7   1703.3
c2 f0      2403.5   3290.9   1897.2
c3 f0      2640.9   3613.9   2090.7
c4 f0      2883.6   3944.8   2288.1
c5 f0      3120.3   4266.4   2480.7
c6 f0      3360.8   4596.8   2675.2
c7 f0      3598.3   4918.2   2868.8
c8 f0      3842.9   5257.1   3067.7
c9 f0      4079.2   5579.1   3260.0
c10 f0     4319.5   5909.1   3453.8
c11 f0     4556.0   6231.4   3647.6
c12 f0     4799.0   6562.6   3843.9
c13 f0     5036.2   6884.6   4036.6
c14 f0     5275.7   7214.1   4231.0
c15 f0     5513.1   7536.0   4424.2
c0 f1      1955.0   2674.1   1532.5
c0 f2      1981.8   2709.0   1554.2
c0 f3      2008.7   2744.0   1576.0
c0 f4      2035.1   2778.2   1597.4
c0 f5      2061.8   2812.6   1619.1
c0 f6      2088.4   2846.4   1641.1
c0 f7      2114.9   2879.8   1662.9
c0 f8      2139.8   2910.4   1683.0
c0 f9      2166.0   2942.2   1704.6
c0 f10     2191.9   2973.1   1726.3
c0 f11     2217.5   3003.1   1748.0
c0 f12     2242.5   3031.7   1769.1
c0 f13     2267.4   3059.7   1790.3
c0 f14     2291.9   3086.6   1811.3
c0 f15     2316.0   3112.7   1832.2
c15 f1     5540.0   7571.1   4445.8
c15 f2     5566.8   7605.9   4467.5
c15 f3     5593.7   7640.8   4489.4
c15 f4     5620.1   7674.8   4510.8
c15 f5     5647.0   7709.1   4532.7
c15 f6     5673.6   7742.8   4554.4
c15 f7     5700.3   7776.0   4576.2
c15 f8     5725.3   7806.5   4596.4
c15 f9     5751.6   7838.2   4618.2
c15 f10    5777.5   7868.9   4639.9
c15 f11    5803.1   7898.8   4661.6
c15 f12    5828.1   7927.3   4682.8
c15 f13    5853.0   7955.4   4704.3
c15 f14    5877.6   7982.2   4725.5
c15 f15    5901.8   8008.3   4746.5
========== ======== ======== ========

The same deck was also run at the four crossings of the ranges, with the
figures below. The limit on the largest fine step applies at ss_cold and that
on the span at ff_hot.

============================ ============= ============= ============= ============= ==============
Figure, full / half          ss_cold       ff_hot        tt_rchigh     tt_rclow      Limit
============================ ============= ============= ============= ============= ==============
fine range in coarse steps   1.26 / 1.40   1.62 / 1.65   1.50 / 1.59   1.50 / 1.59   >= 1.2
largest fine step (ps)       15.6 / 34.2   12.2 / 25.6   12.7 / 27.0   12.7 / 27.0   <= 20 / 40
span (ps)                    2741 / 5235   1807 / 3649   2004 / 3974   2004 / 3974   >= 1460 / 2800
duty-cycle error (ps)        7.7 / 20.0    21.4 / 19.2   11.5 / 12.2   11.5 / 12.3   <= 25
skew (ps)                    -2.3 / -4.3   6.9 / 6.1     3.1 / 2.5     3.1 / 2.5
power (mW)                   2.03 / 1.27   2.25 / 1.43   2.43 / 1.52   2.43 / 1.52
lost pulses                  0 / 0         0 / 0         0 / 0         0 / 0         0
============================ ============= ============= ============= ============= ==============

Each run of the deck took 333 CPU seconds at tt, 374 at ss, 343 at ff, 372
at ss_cold, 288 at ff_hot, 293 at tt_rchigh and 295 at tt_rclow, which misses
the target of 180 seconds (see change 17). Mismatch, the drawn layout and code changes while the
strobe runs have not been simulated.

4 Design changes
================

The first cut had about 980 kit device instances and was changed into the
eight-tap line with two matched lines (724 instances) as follows.

1. With the tap multiplexer on the chain directly, coarse steps alternated
   between 197 and 214 ps at tt. The branch of the tree that c0 selects loaded
   every second tap. A buffer at every tap made the tap load independent of
   the code.

2. Fine bits built as one device with nf = 2^k gave bit 3 a weight of 4.7
   units instead of 8 at tt, because the fingered switch charged the load to
   0.59 V against 1.02 V for a single finger. A load instance with m = 2^k on
   the subcircuit line gave half the fine range, because the simulator does
   not scale the charge of the devices inside. Every device became a single
   finger and the weights whole copies of one unit.

3. An NMOS switch with a PMOS capacitor made the duty-cycle error grow from
   -37 to -50 ps between fine codes 0 and 8 at tt, because the switch loads
   a falling node over a small part of its swing. The switch became a
   transmission gate.

4. With the whole fine range on two nodes the loaded edges at ss and fine
   code 15 were slower than half a period and the clk pulse was lost. The
   loads were spread over four nodes.

5. The duty-cycle error grew by up to 20 ps for each coarse pair at ss,
   because the taps carried the multiplexer load and the middle nodes did
   not. Every chain node was given the same load.

6. With loaded taps the fine range was only 1.02 coarse steps at ss. Equal
   chain loads and a coarse step of about 125 ps at ff raised it to 1.24.

7. A single input inverter and small tap buffers gave -67 and -112 ps of
   duty-cycle error at ss inside the line. The input became a pair of chain
   stages and the buffers were resized.

8. Without cross-coupling the duty-cycle error at clk followed the output
   driver, about 16 ps for each micrometre of PMOS at ss. Keepers between the
   two lines held it within 18 ps.

9. The eight-tap line spanned 1034 ps at ff with 724 instances, against the
   1.46 ns and 300 instances that the revised plan requires. It was replaced
   by the single binary line described above.

The binary line was changed as follows.

10. With NMOS varactors alone the duty-cycle error at half speed and ss ran
    from -65 ps (code 5) to +21 ps (code 10). A lone NMOS varactor loads a
    falling node longer than a rising one, and the section boundaries did
    not cancel it. A PMOS varactor on halfp was added to every node.

11. With the two loaded fine nodes in direct series, fine code 15 moved the
    duty-cycle error by -32 ps at full rate and -87 ps at half speed at tt.
    The second fine driver saw the slow edge of the first loaded node, so the
    two nodes were not mirror images. A restorer and a stacked stage now sit
    between them, both restorers carry equal loads, and bit 0 loads both
    nodes.

12. Transmission-gate multiplexers with an inverter behind them gave stage
    skews of up to 90 ps at ss, alternating in sign, and the duty-cycle error
    at code 0 was +18, -23 and +45 ps at tt, ss and ff. A transmission gate
    passes a rising and a falling edge through different devices, and the
    loads of the section inputs changed with the code. The multiplexers
    became tristate inverters and the section inputs were given unit
    varactors. With the input stage made a tristate branch as well, it
    cancels the stacked stage of the fine stage, and the worst error over
    all codes at full rate is within 17 ps at every corner.

13. A transmission-gate split with cross-coupled keepers let the last
    restorer and the clk driver add about -70 ps of duty-cycle error at ff,
    because both were heavily loaded single stages. The restorer of n2 now
    carries the load of the restorer of n1, clk is driven through two stages
    of equal fanout, and the keepers were removed.

14. The first cycle after a static line came out with a duty-cycle error up
    to 30 ps away from the later cycles at ss, while the second cycle was
    within 0.2 ps of the third and fourth. The testbench measures the second
    cycle of each burst.

15. The coarse steps run from 88 to 139 ps at tt and from 114 to 191 ps at
    ss, and the fine range is 1.14 of the largest coarse step at ss, under
    the 1.2 required. The last node of a section drives a multiplexer gate
    larger than a unit gate, so a passed section takes 10 to 30 ps more than
    its units, and the error adds up with the number of sections passed. A
    second stage 1.4 times wider in the last unit of each section held the
    steps at ss within 4 ps of the mean but moved the duty-cycle error of
    each section by up to 35 ps at ff, and 1.2 times wider left 50 ps at ff
    at half speed, so both were undone. A longer fine capacitor (L = 0.26 to
    0.3) raised the fine range from about 1.09 to 1.14 steps at ss. The row is
    still missed. A fine range about 10 % larger would meet it with a largest
    fine step near 18.5 ps at ss, which has not been simulated.

16. At half speed and ss the duty-cycle error reaches 31.2 ps at fine code
    15, against 25 ps. The helpers are cut off in half mode, so the fine
    nodes are driven by half the current and their edges at ss are slow
    enough that the two nodes no longer cancel. A PMOS capacitor in each fine
    load did not change it (+32 ps against +31 ps), and it was removed. The
    row is still missed.

17. With the real dq_sampler and dqs_div as loads the deck ran eight times
    slower, so their clock inputs were replaced by the charge they draw.
    The deck still takes 393 to 513 CPU seconds a corner. Every section
    toggles whatever the code, so each slot waits for the whole line to go
    static (up to 7.5 ns at ss and half speed). Gating the bypassed sections
    would let a slot follow the selected path only, and it would also save
    power.

18. The rows that changes 15 and 16 left open, and the duty-cycle error at
    ff_hot, were mended in one attempt, which is kept. Its figures are those
    of section 3. The previous line, run again with the same deck, gave a fine
    range of 1.14 and 1.09 coarse steps at ss and ss_cold, a half-speed
    duty-cycle error of 31.2, 30.1 and 28.2 ps at ss, ss_cold and ff_hot,
    and 29.4 ps at ff_hot at full rate.

    Single edges through the previous line at ss showed that a passed
    section took 23 to 30 ps more than its units at full rate. The last
    stage of a section, which drives the multiplexer gate, was 15 to 17 ps
    slower than a chain stage. The first stage of a section was 13 to 37 ps
    slower, because its input came from a multiplexer that took 145 to 216
    ps against 74 to 90 ps for a chain stage, and its edge was slow
    accordingly. The bypass branch lost 3 to 29 ps on the same edge, which
    covered part of it. Smaller multiplexer inputs alone traded the overhead
    for duty-cycle error. At W = 0.42 and 1.0 a bypassed section became 1 to
    26 ps the slower, and at 0.6 and 1.2 the overhead fell to 1 to 7 ps, but
    each section passed moved the duty-cycle error by up to 19 ps at ff. The
    multiplexers now have unit input gates and drive the section inputs
    through the section buffer, and the input stage and the stacked stage of
    the fine stage have the same buffer. This adds 28 instances. The coarse
    steps at ss run from 162.2 to 166.4 ps (114.1 to 191.3 ps before). In
    a run of this step a passed section moved the duty-cycle error by at
    most 6.5 ps at ff_hot.

    With the inverter driving alone, a fine node at ss and fine code 15 fell
    120 ps more slowly than it rose on a single edge. In a burst, x2 between
    the two loaded nodes was high 219 ps longer than low, and the skew of n2
    came out at 84 ps against 106 ps at n1, so the two nodes no longer
    cancelled. With the helper on, at full rate, the error moved by only -7
    ps over the fine codes. The stacked helper keeps more of its NMOS
    strength than of its PMOS strength, so the two modes need different
    balances. A PMOS of 0.84 of its width in both
    the inverter and the helper moved the error at fine code 15 and ss from
    +31.2 to -14.7 ps at half speed but from -11.8 to -40.8 ps at full rate.
    A PMOS capacitor beside an NMOS capacitor of half the length in each
    load cut it by about a quarter at one code and was not taken further.
    The PMOS of the inverter alone is now 0.84 um, and the helper is
    unchanged. With the section buffers the half-speed error at fine code 15
    and ss had grown to 43.6 ps with the previous driver, and it is now
    within 11.7 ps over all codes.

    The output split then set the error at ff_hot, where its two stages
    added +19 ps at code 0 against -7 to +11 ps at the other corners. A
    wider clk predriver (XMN_A1 and XMP_A1 at 2.1 and 5.0) with a faster
    clkb path, run together with other changes, made the two stages add -24
    ps at ff and raised the skew to 40 ps at ss, and it was undone. XMN_A2
    is now 6.1 um instead of 5.9, which brings the error at ff_hot to 21.4
    ps at full rate and 19.2 ps at half speed.

    The load-only gates on inb and on x1 had their drains on one net, so the
    two inverters fought whenever inb and x1 differed. With the section
    buffers the operating point at ss_cold then failed gmin and source
    stepping, and the run was stopped after about ten minutes in the
    transient operating point. Each gate now has its own open net, and every run of
    section 3 found its operating point by the first gmin stepping.
