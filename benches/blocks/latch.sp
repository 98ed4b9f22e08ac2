Comparator decisions, timing margin and kickback on the channel's baseband

* no tone, no LO and no leak, so bb_p and bb_n carry only the DAC and the test input
.param tone_emf=0 tone_start=0
.include ../sources.inc
.include ../hold.inc
.param lo_emf=0 leak_emf=0

* Drive the test input through 5 kohm a side, floating between bb_p and bb_n,
* so that it adds no common-mode current. It steps 0.3 ns before the rising
* clock edges, after the last decision has resolved, because the DAC's source
* nodes give bb_p - bb_n a time constant near 0.45 ns and the level must have
* settled when the comparator takes it at the falling edge.
rtestp bb_p test_p 5k
vtest test_p test_n pwl(0 0 0.7n 0 0.75n 0 2.7n 0 2.75n 0 4.7n 0 4.75n 0 6.7n 0 6.75n 0 9.5n 0)
rtestn test_n bb_n 5k

* Load clk_buf and comp as the SAR does in the channel benches
xsarclk clk_buf 0 cparasitic C=3f
xsarcomp comp 0 cparasitic C=3f

* Skip the first Newton solve from the all-zero guess, which leaves NaN in the
* extracted channel, and go straight to gmin stepping in ngspice's default
* steps. The finer steps of sources.inc lost the code-32 operating point at
* tt_1v20_27; these converge there and at ss_1v08_m20, but not every one at
* ff_1v32_85. There, after gmin and source stepping, the operating point comes
* from a transient with the supplies ramped over 200 ns and run to 1 us (the
* bias starts within 250 ns at every corner, startup bench): the optran line
* after each reset, which clears it (design notes, operating point of the
* extracted channel).
.options method=gear reltol=1e-4 noopiter gminfactor=10

.control
set appendwrite
set probes = ( v(bb_p) v(bb_n) v(clk_buf) v(comp) v(swap) v(vdd) i(vsupply) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xrx.xcore.xcomp.latch_p) v(xrx.xcore.xcomp.latch_n) )
save $probes

* Take the DAC step from the ends of the code range
foreach code 0 63
  alterparam code=$code
  reset
  optran 0 1 1 1n 1u 200n
  op
  write latch.raw $probes
end
let high = v(vdd)
set high = $&high

* At each code, null bb_p - bb_n with the test input, then decide +0.5, -0.5,
* +0.5 and -0.5 mV with swap low (run 0) and swap high (run 1). Run 2 holds
* the clock high, so it gives bb_p - bb_n without any evaluation.
foreach code 0 17 32
  alterparam code=$code
  reset
  optran 0 1 1 1n 1u 200n
  alter vtest dc=0
  alter @vtest[pwl] = [ 0 0 0.7n 0 0.75n 0 2.7n 0 2.75n 0 4.7n 0 4.75n 0 6.7n 0 6.75n 0 9.5n 0 ]
  op
  let base = v(bb_p) - v(bb_n)
  set base = $&base
  alter vtest dc=1
  alter @vtest[pwl] = [ 0 1 0.7n 1 0.75n 1 2.7n 1 2.75n 1 4.7n 1 4.75n 1 6.7n 1 6.75n 1 9.5n 1 ]
  op
  let slope = v(bb_p) - v(bb_n) - $base
  let up = (0.5m - $base) / slope
  let down = (-0.5m - $base) / slope
  set slope = $&slope
  set up = $&up
  set down = $&down

  * Correct each level once, because the loads bend over the wide test range.
  * Each level also goes into the PWL, at its full length (ngspice crashed on
  * a shorter one), because an operating point from the ramped transient
  * follows the PWL instead of the DC value.
  alter vtest dc=$up
  alter @vtest[pwl] = [ 0 $up 0.7n $up 0.75n $up 2.7n $up 2.75n $up 4.7n $up 4.75n $up 6.7n $up 6.75n $up 9.5n $up ]
  op
  let up = $up - (v(bb_p) - v(bb_n) - 0.5m) / $slope
  set up = $&up
  alter vtest dc=$down
  alter @vtest[pwl] = [ 0 $down 0.7n $down 0.75n $down 2.7n $down 2.75n $down 4.7n $down 4.75n $down 6.7n $down 6.75n $down 9.5n $down ]
  op
  let down = $down - (v(bb_p) - v(bb_n) + 0.5m) / $slope
  set down = $&down

  * Run the three transients
  foreach run 0 1 2
    alterparam code=$code
    reset
    optran 0 1 1 1n 1u 200n
    if $run = 2
      alter @vclk[pulse] = [ $high $high 0 50p 50p 1n 2n ]
    else
      let swap = $run * $high
      alter vswap dc=$&swap
    end
    alter @vtest[pwl] = [ 0 $up 0.7n $up 0.75n $down 2.7n $down 2.75n $up 4.7n $up 4.75n $down 6.7n $down 6.75n $up 9.5n $up ]
    tran 5p 9.5n
    write latch.raw $probes
  end
end
.endc
