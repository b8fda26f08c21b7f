Event latch and one-shot driven by recorded comparator trip shapes, wrong or missing events
.include ../spice/bias.spice
.include ../spice/event_latch.spice
.include ../spice/oneshot.spice
.include ../spice/logic_buffer.spice

* case starts
.param c1=20u c2=80u c3=140u c4=200u c5=260u c6=320u c7=380u c8=480u c9=580u finish=640u
.param blank_start=576u blank_end=620u

* for the measures
.csparam half = {vdd/2}
.csparam start1 = {c1}
.csparam start2 = {c2}
.csparam start3 = {c3}
.csparam start4 = {c4}
.csparam start5 = {c5}
.csparam start6 = {c6}
.csparam start7 = {c7}
.csparam start8 = {c8}
.csparam start9 = {c9}
.csparam finish_time = {finish}

* supply, reference and bias as in the loop testbench
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
ibias_src vdd ibias 50n
xbias ibias nbias pbias vref prwell1 prwell2 vdd 0 bias

* comparator trips, shapes from the steps testbench at fast (levels as a share of vdd)
* c1 +75 fC, c2 -75 fC, c3 +3 pC, c4 -3 pC, c5 +6 pC, c6 -6 pC,
* c7 and c8 a saturated amplifier holding one trip for 30 us, c9 -6 pC while blanked
vtrip_flood trip_flood_src 0 pwl(0 0
+ {c1} 0 {c1+0.5u} {0.12*vdd} {c1+1u} {0.3*vdd} {c1+1.4u} {0.5*vdd} {c1+1.9u} {0.62*vdd}
+ {c1+2.4u} {0.55*vdd} {c1+3u} {0.4*vdd} {c1+3.8u} {0.15*vdd} {c1+4.6u} 0
+ {c2+1.4u} 0 {c2+2u} {0.03*vdd} {c2+3u} 0
+ {c3} 0 {c3+0.4u} {0.15*vdd} {c3+0.8u} {0.45*vdd} {c3+1.4u} {0.84*vdd}
+ {c3+2u} {0.6*vdd} {c3+2.6u} {0.3*vdd} {c3+3.4u} {0.02*vdd} {c3+4u} 0
+ {c4+1.2u} 0 {c4+1.6u} {0.2*vdd} {c4+2.2u} {0.6*vdd} {c4+3.4u} {vdd}
+ {c4+4u} {0.95*vdd} {c4+4.6u} {0.57*vdd} {c4+5.4u} {0.2*vdd} {c4+6.6u} 0
+ {c5} 0 {c5+0.4u} {0.1*vdd} {c5+0.8u} {0.45*vdd} {c5+1.2u} {0.72*vdd}
+ {c5+1.5u} {0.7*vdd} {c5+2u} {0.5*vdd} {c5+2.6u} {0.3*vdd} {c5+3.2u} {0.04*vdd} {c5+3.6u} 0
+ {c6+1.3u} 0 {c6+1.8u} {0.3*vdd} {c6+2u} {0.45*vdd} {c6+2.5u} {0.8*vdd} {c6+3u} {vdd}
+ {c6+7.7u} {0.99*vdd} {c6+9u} {0.75*vdd} {c6+9.5u} {0.49*vdd} {c6+10u} {0.33*vdd}
+ {c6+10.9u} {0.04*vdd} {c6+11.5u} 0
+ {c7} 0 {c7+1u} {0.5*vdd} {c7+1.5u} {0.9*vdd} {c7+2u} {vdd}
+ {c7+30u} {vdd} {c7+31u} {0.6*vdd} {c7+32u} {0.2*vdd} {c7+33u} 0
+ {c8+31u} 0 {c8+32u} {0.5*vdd} {c8+33u} {vdd} {c8+35u} {vdd} {c8+37u} 0
+ {c9+1.3u} 0 {c9+1.8u} {0.3*vdd} {c9+2u} {0.45*vdd} {c9+2.5u} {0.8*vdd} {c9+3u} {vdd}
+ {c9+7.7u} {0.99*vdd} {c9+9u} {0.75*vdd} {c9+9.5u} {0.49*vdd} {c9+10u} {0.33*vdd}
+ {c9+10.9u} {0.04*vdd} {c9+11.5u} 0)
vtrip_ebb trip_ebb_src 0 pwl(0 0
+ {c1+1.4u} 0 {c1+2u} {0.03*vdd} {c1+3u} 0
+ {c2} 0 {c2+0.5u} {0.12*vdd} {c2+1u} {0.3*vdd} {c2+1.4u} {0.5*vdd} {c2+1.9u} {0.62*vdd}
+ {c2+2.4u} {0.55*vdd} {c2+3u} {0.4*vdd} {c2+3.8u} {0.15*vdd} {c2+4.6u} 0
+ {c3+1.2u} 0 {c3+1.6u} {0.2*vdd} {c3+2.2u} {0.6*vdd} {c3+3.4u} {vdd}
+ {c3+4u} {0.95*vdd} {c3+4.6u} {0.57*vdd} {c3+5.4u} {0.2*vdd} {c3+6.6u} 0
+ {c4} 0 {c4+0.4u} {0.15*vdd} {c4+0.8u} {0.45*vdd} {c4+1.4u} {0.84*vdd}
+ {c4+2u} {0.6*vdd} {c4+2.6u} {0.3*vdd} {c4+3.4u} {0.02*vdd} {c4+4u} 0
+ {c5+1u} 0 {c5+1.5u} {0.1*vdd} {c5+2u} {0.45*vdd} {c5+3.2u} {0.99*vdd}
+ {c5+8u} {0.98*vdd} {c5+8.6u} {0.68*vdd} {c5+9.2u} {0.45*vdd} {c5+10.5u} 0
+ {c6} 0 {c6+0.5u} {0.28*vdd} {c6+0.8u} {0.45*vdd} {c6+1.4u} {0.89*vdd}
+ {c6+1.8u} {0.67*vdd} {c6+2.5u} {0.46*vdd} {c6+3.7u} {0.03*vdd} {c6+4.2u} 0
+ {c7+31u} 0 {c7+32u} {0.5*vdd} {c7+33u} {vdd} {c7+35u} {vdd} {c7+37u} 0
+ {c8} 0 {c8+1u} {0.5*vdd} {c8+1.5u} {0.9*vdd} {c8+2u} {vdd}
+ {c8+30u} {vdd} {c8+31u} {0.6*vdd} {c8+32u} {0.2*vdd} {c8+33u} 0
+ {c9} 0 {c9+0.5u} {0.28*vdd} {c9+0.8u} {0.45*vdd} {c9+1.4u} {0.89*vdd}
+ {c9+1.8u} {0.67*vdd} {c9+2.5u} {0.46*vdd} {c9+3.7u} {0.03*vdd} {c9+4.2u} 0)

* comparator output resistance of the starved inverter
rtrip_flood trip_flood_src cmp_flood 100k
rtrip_ebb trip_ebb_src cmp_ebb 100k

* logic inputs: blank through power-up and around c9, amplifier reset idle
vblank blank_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 {blank_start} 0 {blank_start+1n} {vdd}
+ {blank_end} {vdd} {blank_end+1n} 0)
rblank blank_src blank 1k
vreset reset_src 0 0
rreset reset_src amp_reset 1k
xbblank blank blank_in vdd 0 logic_buffer
xbreset amp_reset amp_reset_in vdd 0 logic_buffer

* blocks under test, wired as in tobex
xlatch cmp_flood cmp_ebb blank_in clear flood ebb latched vdd 0 event_latch
xshot latched cmp_flood cmp_ebb amp_reset_in clear rst rst_b nbias pbias vdd 0 oneshot

* next stages: pads, trip buffers to the logic, amplifier reset switch and dummy
cflood flood 0 100f
cebb ebb 0 100f
xbtripf cmp_flood trip_flood vdd 0 logic_buffer
xbtripe cmp_ebb trip_ebb vdd 0 logic_buffer
ctrip_flood trip_flood 0 5f
ctrip_ebb trip_ebb 0 5f
xreset amp_out rst_b elec vref sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy elec rst elec vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
rout amp_out vref 10k
relec elec vref 10k

* estimated wire loads of tobex
cwire_cmp_flood cmp_flood 0 5f
cwire_cmp_ebb cmp_ebb 0 5f
cwire_rst rst 0 5f
cwire_rst_b rst_b 0 5f

.control
save v(flood) v(ebb) v(xshot.idle)
tran 0.1u $&finish_time 0 1u

* owed events, two a case (flood then ebb)
compose starts values $&start1 $&start2 $&start3 $&start4 $&start5 $&start6 $&start7 $&start8 $&start9 $&finish_time
compose owed values 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 0 0
let cases = length(starts) - 1

* count rising edges in each window, each measure checked before use
* A crossing is measured only once a sample shows it is there, so no measure may fail.
* Searches restart 1 ns after a fall, because control variables carry times to 7 digits only.
let event_errors = 0
let case = 0
while case < cases
  let window_start = starts[case]
  let window_end = starts[case + 1]
  foreach side 0 1
    if $side = 0
      set node = flood
    else
      set node = ebb
    end
    let count = 0
    let from = window_start
    let searching = 1
    let level = -10
    meas tran level find v($node) at=$&from
    if level < -1
      let event_errors = event_errors + 1
      let searching = 0
    end
    if level > half
      let event_errors = event_errors + 1
      let searching = 0
    end
    while searching > 0
      let above = (v($node) gt half) and (time gt from + 1n) and (time lt window_end)
      if vecmax(above) > 0
        let rise_at = -1
        meas tran rise_at when v($node)=$&half rise=1 from=$&from to=$&window_end
        if rise_at < from
          let event_errors = event_errors + 1
          let searching = 0
        else
          let count = count + 1
          let below = (v($node) lt half) and (time gt rise_at + 1n) and (time lt window_end)
          if vecmax(below) > 0
            let fall_at = -1
            meas tran fall_at when v($node)=$&half fall=1 from=$&rise_at to=$&window_end
            if fall_at < rise_at
              let event_errors = event_errors + 1
              let searching = 0
            else
              let from = fall_at + 1n
            end
          else
            let event_errors = event_errors + 1
            let searching = 0
          end
        end
      else
        let searching = 0
      end
    end
    let event_errors = event_errors + abs(count - owed[2 * case + $side])
  end
  let case = case + 1
end

* refractory time of the first case, from both trips idle to the flood output cleared
let idle_at = -1
let cleared_at = -1
meas tran idle_at when v(xshot.idle)=$&half rise=1 from=$&start1 to=$&start2
meas tran cleared_at when v(flood)=$&half fall=1 from=$&start1 to=$&start2
if idle_at < start1
  let event_errors = event_errors + 1
end
if cleared_at < idle_at
  let event_errors = event_errors + 1
end
let refractory_us = (cleared_at - idle_at) * 1e6

echo "event_errors = $&event_errors"
echo "refractory_us = $&refractory_us"
.endc
.end
