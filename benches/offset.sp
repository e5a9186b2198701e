sense amplifier input offset by bisection
vdd vdd 0 {vdd}
.csparam vsup={vdd}

* bitline and reference levels
.param dbl = 0
.param vcm = {vdd - 0.2}
vbl sbl 0 {vcm + dbl/2}
vrbl srbl 0 {vcm - dbl/2}
rbl sbl bl 10k
rrbl srbl rbl 10k

* pre_b and sense enable as in a read of the macro
* PRE_b is low at the operating point, so the bleed has settled the pair drains as in a long
* precharge, and rises pre_lead before SAE. The offset bench sets pre_lead to the access bench's
* time from PRE_b rising to SAE rising at the corner.
.param pre_lead = 0.86n
.csparam lead={pre_lead}
vpre spre 0 pulse(0 {vdd} 0.1n 100p 100p 10n 20n)
rpre spre prein 1k
xprebuf pre_b prein vdd 0 sg13g2_buf_4
vsae ssae 0 pulse(0 {vdd} {0.1n + pre_lead} 100p 100p 3n 6n)
rsae ssae saein 1k
xsaebuf sae saein vdd 0 sg13g2_buf_4

* amplifier and latch with their loads
xsa bl rbl sae pre_b out outb vdd 0 sense_amp
xq out outb q vdd 0 q_latch
xqload qload q vdd 0 sg13g2_inv_1
cq q 0 10f

* bl load; the lines are held by their sources, so the precharge and write driver stay off
* the 16 cells stand off with w low, so one merged dummy carries their a1 and a2 diffusions
xpre bl rbl vdd 0 0 vdd 0 precharge
xwd bl rbl 0 0 vdd 0 write_driver
xload bl rbl 0 line_load
xcells bl vdd 0 dummy_cell cells=16
cblw bl 0 8f    $ estimated wire load

* rbl load, reference cell off
xref rbl 0 vdd 0 refcell
xdummy rbl vdd 0 dummy_cell cells=16
crblw rbl 0 8f    $ estimated wire load

.control
set num_threads=1
save v(out) v(outb) v(bl) v(rbl)

* search state lives in variables, because each tran opens a new plot
* each step runs 1.4 ns past sae, since near the flip the slow corners decide about 1 ns after it
set failed = 0
set searching = 1
let stop_time = lead + 1.5n
set stop = $&stop_time

* sign at zero input
alterparam dbl = 0
reset
tran 10p $stop 0 10p
let last = length(time) - 1
let swing = v(out)[last] - v(outb)[last]
let differential = v(bl)[0] - v(rbl)[0]
set differential_low = $&differential
set differential_high = $&differential
if abs(swing) < 0.01
  echo "offset search: metastable at zero"
  set searching = 0
end
if swing > 0
  set high = 0
  set probe = -0.02
  set far = -0.06
else
  set low = 0
  set probe = 0.02
  set far = 0.06
end

* first bracket 20 mV from zero, widened to 60 mV when the flip lies beyond it
* a balanced probe at 20 mV sits on the flip, but the 60 mV end must decide fully
set probing = $searching
set widened = 0
repeat 2
  if $probing = 1
    alterparam dbl = $probe
    reset
    tran 10p $stop 0 10p
    let last = length(time) - 1
    let swing = v(out)[last] - v(outb)[last]
    let differential = v(bl)[0] - v(rbl)[0]
    let undecided = 0
    if $widened = 1
      if abs(swing) < vsup/2
        let undecided = 1
      end
    end
    if undecided = 1
      echo "offset search: undecided at $probe"
      set failed = 1
      set probing = 0
    else
      if abs(swing) < 0.01
        echo "offset search: metastable at $probe, search ends"
        set differential_low = $&differential
        set differential_high = $&differential
        set searching = 0
        set probing = 0
      else
        if swing > 0
          set high = $probe
          set differential_high = $&differential
          if $probe < 0
            set probe = $far
          else
            set probing = 0
          end
        else
          set low = $probe
          set differential_low = $&differential
          if $probe > 0
            set probe = $far
          else
            set probing = 0
          end
        end
      end
    end
    set widened = 1
  end
end
if $probing = 1
  echo "offset search: no flip within 60 mV"
  set failed = 1
end
if $failed = 1
  set searching = 0
end

* bisection down to a bracket below 0.5 mV
* a step left balanced at the end sits on the flip itself, so the search ends there
repeat 9
  if $searching = 1
    let width = $high - $low
    if width < 5e-4
      set searching = 0
    end
  end
  if $searching = 1
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam dbl = $middle
    reset
    tran 10p $stop 0 10p
    let last = length(time) - 1
    let swing = v(out)[last] - v(outb)[last]
    let differential = v(bl)[0] - v(rbl)[0]
    if abs(swing) < 0.01
      echo "offset search: metastable at $middle, search ends"
      set differential_low = $&differential
      set differential_high = $&differential
      set searching = 0
    else
      if swing > 0
        set high = $middle
        set differential_high = $&differential
      else
        set low = $middle
        set differential_low = $&differential
      end
    end
  end
end

* offset is the bitline differential at the flip, leakage drop included
if $failed = 0
  let offset = 500*($differential_low + $differential_high)
  echo "offset_mv = $&offset"
else
  quit 1
end
.endc
.end
