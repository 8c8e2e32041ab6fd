* PULSE STOP
* Runs the transient from pause to pause at the edges of P and ends it when pulse number
* stop_pulse starts, or at tstop when stop_pulse is 0. A stop condition stays armed while it holds,
* so each pause arms the opposite edge. resume after a run that aborted or reached tstop would start
* a new run from t = 0 over the data, so a pause that is not at the armed edge ends the run.
.control
let pulses = 0
let rising = 1
let running = 1
let before = -1
stop when v(xdut.p) > $&pulse_high
run
while running
  let last = length(time) - 1
  let now = time[last]
  let level = v(xdut.p)[last]

  * A pass that finds no new time point would loop for ever, for example on a missing P.
  if now <= before
    echo "pulse stop: no time point after $&before s"
    quit 1
  end
  let before = now

  if now >= run_end * (1 - 1e-9)
    if stop_pulse > 0
      echo "pulse stop: the run reached tstop after $&pulses of $&stop_pulse pulses"
      quit 1
    end
    let running = 0
  else
    if rising and level > pulse_high
      let pulses = pulses + 1
      if stop_pulse > 0 and pulses >= stop_pulse
        let running = 0
      else
        delete all
        stop when v(xdut.p) < $&pulse_low
        let rising = 0
        resume
      end
    else
      if not rising and level < pulse_low
        delete all
        stop when v(xdut.p) > $&pulse_high
        let rising = 1
        resume
      else
        echo "pulse stop: the run ended at $&now s after $&pulses pulses"
        quit 1
      end
    end
  end
end

* pulses counted again from the data
let high = v(xdut.p) gt pulse_high
let steps = high[1,last] - high[0,last - 1]
let counted = mean(steps gt 0) * length(steps)
if abs(counted - pulses) > 0.5
  echo "pulse stop: $&pulses pauses at rising edges but $&counted rising edges in the data"
  quit 1
end
echo "pulses_run = $&pulses"
.endc
