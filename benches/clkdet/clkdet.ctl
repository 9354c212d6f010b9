* Detector runs and their measurements

.control
* The deck's clocks rise first at 2 and 12 ns with a 20 ns period, and its parameters n1, n2,
* lev1, lev2, park1, park2, t_return and t_end set each run.

* Stop each clock alone and both, low, high and at mid-rail
* A mid-rail level is reached from the high level (park 0) or after 5 ns low (park 5n).
set case_n1   = ( 6    6    1000 6    6    1000 6    6    1000 6    )
set case_n2   = ( 6    1000 6    6    1000 6    6    1000 6    6    )
set case_lev1 = ( 0    0    0    1    1    0    0.5  0.5  0    0.5  )
set case_lev2 = ( 0    0    0    1    0    1    0.5  0    0.5  0.5  )
set case_park = ( 0    0    0    0    0    0    0    0    0    5n   )
set detect_lo = 1e3
set detect_hi = 0
foreach i 1 2 3 4 5 6 7 8 9 10
  alterparam n1 = $case_n1[$i]
  alterparam n2 = $case_n2[$i]
  alterparam lev1 = $case_lev1[$i]
  alterparam lev2 = $case_lev2[$i]
  alterparam park1 = $case_park[$i]
  alterparam park2 = $case_park[$i]
  alterparam t_return = 1u
  alterparam t_end = 320n
  reset
  tran 100p 320n

  * Find the last edge that each stopped clock made, which starts the level it stops at
  * A clock stopped high or at mid-rail from high last rose 10 ns before its last fall.
  let last1 = 2e-9 + ($case_n1[$i] - 1)*20e-9 + 10e-9
  let last2 = 12e-9 + ($case_n2[$i] - 1)*20e-9 + 10e-9
  if $case_lev1[$i] gt 0.4
    if $case_park[$i] eq 0
      let last1 = last1 - 10e-9
    end
  end
  if $case_lev2[$i] gt 0.4
    if $case_park[$i] eq 0
      let last2 = last2 - 10e-9
    end
  end
  let last = last1
  if last2 lt last1
    let last = last2
  end

  * Detection time from that edge, 1000 ns when the output never falls
  let half = v(vin)[0]/2
  let t_fall = -1
  meas tran t_fall when v(rst_logic_n)=$&half fall=1
  let detect = 1000
  if t_fall gt 0
    let detect = (t_fall - last)*1e9
  end
  echo "detect_ns = $&detect"
  if detect lt $detect_lo
    set detect_lo = "$&detect"
  end
  if detect gt $detect_hi
    set detect_hi = "$&detect"
  end

  * Supply current while both clocks run, from the first case
  * A current that cannot be read prints as 1000 uA.
  if $i eq 1
    let supply = 1
    meas tran supply avg i(vsupply) from=40n to=100n
    let supply_ua = 1000
    if supply lt 0
      let supply_ua = -supply*1e6
    end
    echo "supply_ua = $&supply_ua"
  end
end
echo "detect_min_ns = $detect_lo"
echo "detect_max_ns = $detect_hi"

* Dropouts of both clocks, stopped low after 6 cycles
* The first run misses 4 cycles and the second 8. The runs after them halve the interval of
* return times between the last that did not fire and the first that did, down to 5 ps, and
* echo rounds each return time to 1 ps.
set t_stop = 122e-9
set quiet_return = $t_stop
set fired_return = $t_stop
set narrowest = 1000
set quiet_min = 1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  if $r eq 0
    let t_return = $t_stop + 80e-9
  end
  if $r eq 1
    let t_return = $t_stop + 160e-9
  end
  if $r gt 1
    let gap = $fired_return - $quiet_return
    if gap lt 5e-12
      break
    end
    let t_return = ($fired_return + $quiet_return)/2
  end
  let t_end = t_return + 150e-9
  set tr = "$&t_return"
  set te = "$&t_end"
  alterparam n1 = 6
  alterparam n2 = 6
  alterparam lev1 = 0
  alterparam lev2 = 0
  alterparam park1 = 0
  alterparam park2 = 0
  alterparam t_return = $tr
  alterparam t_end = $te
  reset
  tran 100p $te

  * Lowest output from the stop on, as a share of VIN
  * An output that cannot be read counts as a half-way one, which fails every figure below.
  let lowest = -1
  meas tran lowest min v(rst_logic_n) from=$t_stop to=$te
  let vin_level = v(vin)[0]
  let share = 0.5
  if lowest gt -1
    let share = lowest/vin_level
  end

  * Width of a whole pulse at VIN/2, 0 for a partial one, to the run's end if it is still low
  let half = vin_level/2
  let width = 1000
  if share lt 0.1
    let t_fall = -1
    let t_rise = -1
    meas tran t_fall when v(rst_logic_n)=$&half fall=1
    meas tran t_rise when v(rst_logic_n)=$&half rise=1
    let width = 0
    if t_fall gt 0
      let width = ($te - t_fall)*1e9
      if t_rise gt t_fall
        let width = (t_rise - t_fall)*1e9
      end
    end
  else
    if share lt 0.9
      let width = 0
    end
  end
  if width lt $narrowest
    set narrowest = "$&width"
  end
  if share ge 0.9
    if share lt $quiet_min
      set quiet_min = "$&share"
    end
  end
  let missing_ns = ($tr - $t_stop)*1e9
  echo "return after $&missing_ns ns: lowest output $&share of VIN, pulse $&width ns"

  * Keep the run in the interval, firing or not
  if $r eq 0
    echo "dropout4_share = $&share"
  end
  if $r eq 1
    echo "dropout8_share = $&share"
  end
  if share lt 0.5
    set fired_return = "$tr"
  else
    set quiet_return = "$tr"
  end
end
echo "pulse_ns = $narrowest"
echo "quiet_share = $quiet_min"
quit
.endc
