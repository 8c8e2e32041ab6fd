* PULSE STOP
* Runs the transient from pause to pause and ends it when pulse number stop_pulse has started, or
* at tstop when stop_pulse is 0. A stop condition stays armed while it holds, so a rising edge is
* awaited only once its node is low. resume after a run that aborted or reached tstop would start
* a new run from t = 0 over the data, so a pause that is not the one armed ends the run.

* LOOSE WINDOWS
* Most points of a pulse sit in three logic cascades. Each runs at the loose options for a fixed
* time from its first logic edge (the sequencer's SET, the one-shot's SET, ZC), and the rest of
* the run at the tight ones. A comparator or timer that trips on a slow ramp at the loose options
* can throw a Newton iterate far enough for the kit's Verilog-A models to return NaN, from which
* the run never recovers, so no slow trip lies inside a window.
.control
save v(xdut.p) v(xdut.bgood) v(xdut.xseq.set) v(xdut.xoneshot.set) v(xdut.zc)
let phase = 5
let falling = 0
let until = 1n
let windows = 0
let pulses = 0
let running = 1
let before = -1
option reltol=$&tight_reltol trtol=$&tight_trtol
* The first pause comes after the first point, because a vector of one point cannot be indexed.
stop when time > $&until
run
while running
  let last = length(time) - 1
  let now = time[last]

  * A pass that finds no new time point would loop for ever, for example on a missing P.
  if now <= before
    echo "pulse stop: no time point after $&before s"
    quit 1
  end
  let before = now

  * pulses started so far, from the data
  let pulses = 0
  if last > 0
    let high = v(xdut.p) gt pulse_high
    let steps = high[1,last] - high[0,last - 1]
    let pulses = mean(steps gt 0) * length(steps)
  end

  if now >= run_end * (1 - 1e-9)
    if stop_pulse > 0
      echo "pulse stop: the run reached tstop after $&pulses of $&stop_pulse pulses"
      quit 1
    end
    let running = 0
  else
    * The end of a window is armed with six digits, so it may fall short by that much.
    let expected = 0
    if phase = 1 or phase = 3 or phase = 5
      let expected = now ge until * (1 - 1e-5)
    end
    if phase = 0
      let level = v(xdut.xseq.set)[last]
    end
    if phase = 2
      let level = v(xdut.xoneshot.set)[last]
    end
    if phase = 0 or phase = 2
      if falling
        let expected = level lt pulse_low
      else
        let expected = level gt pulse_high
      end
    end
    if phase = 4
      let expected = (v(xdut.zc)[last] gt pulse_high) + (v(xdut.p)[last] lt pulse_low)
    end
    if expected = 0
      echo "pulse stop: the run ended at $&now s after $&pulses pulses"
      quit 1
    end

    if stop_pulse > 0 and pulses >= stop_pulse
      let running = 0
    else
      * next phase: a rising edge awaited after its node fell, then the window it opens
      let next = phase + 1
      if falling
        let next = phase
      end
      if phase = 4
        if v(xdut.zc)[last] <= pulse_high
          let next = 0
        end
      end
      if next = 6
        let next = 0
      end

      * SET also rises while BGOOD holds the latch in reset, in the start-up, which must stay tight.
      let held = 0
      if next = 1
        let held = v(xdut.bgood)[last] lt pulse_high
      end
      if held
        let next = 0
      end
      let phase = next
      let falling = 0
      delete all

      if phase = 1 or phase = 3 or phase = 5
        option reltol=$&loose_reltol trtol=$&loose_trtol
        let windows = windows + 1
        let until = now + window_start
        if phase = 3
          let until = now + window_done
        end
        if phase = 5
          let until = now + window_zc
        end
        stop when time > $&until
      else
        option reltol=$&tight_reltol trtol=$&tight_trtol
        if phase = 0
          let falling = v(xdut.xseq.set)[last] gt pulse_low
          if held
            let falling = 1
          end
          if falling
            stop when v(xdut.xseq.set) < $&pulse_low
          else
            stop when v(xdut.xseq.set) > $&pulse_high
          end
        end
        if phase = 2
          let falling = v(xdut.xoneshot.set)[last] gt pulse_low
          if falling
            stop when v(xdut.xoneshot.set) < $&pulse_low
          else
            stop when v(xdut.xoneshot.set) > $&pulse_high
          end
        end
        * A pulse that the timeout ends has no ZC, so the fall of P also ends the wait.
        if phase = 4
          stop when v(xdut.zc) > $&pulse_high
          stop when v(xdut.p) < $&pulse_low
        end
      end
      resume
    end
  end
end
option reltol=$&tight_reltol trtol=$&tight_trtol
echo "pulses_run = $&pulses"
echo "loose_windows = $&windows"
.endc
