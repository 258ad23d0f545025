peggain high-gain compression of a wanted tone by an out-of-band blocker

.include ../netlist/peggain.sp

* settling of the tank and the bias ahead of each record; 26 ns moved neither figure by 0.01 db
.param settle=6n

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

* wanted tone of -40 dbm available and the blocker, in series behind one 50 ohm source
vwanted wanted 0 sin(0 {2*sqrt(2*50*1e-3*10^(-40/10))} 2.5g)
vblocker source wanted sin(0 0 1.9g)
rsource source rfin 50
rload rfout 0 50

* klu in place of sparse, which is slower on the extracted core
.option klu

.csparam settle_time = {settle}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 10 ns records hold whole cycles of 2.5 ghz with either blocker, 1.9 ghz (25 and 19) and 3.5 ghz (25 and 35).
* the step is held at 2 ps, because at 8 ps the wanted gain reads 0.07 db low and the 3.5 ghz point 0.45 db high.
let stop = settle_time + 10n
let start = settle_time - 0.4n

* search state, made here in the constant plot, so that every transient's plot sees it
let runs = 0
let reference = 0
let wanted = 0
let drop = 0
let level = 0
let lower = 0
let upper = 0
let drop_lower = 0
let drop_upper = 0
let estimate = 0
let next = 0
let searching = 0
let trials = 0
let frequency = 0
let first_guess = 0
let candidate = 0
let index = 0
let this = 0
let plot_of = vector(61)

tran 2p $&stop $&start
let runs = runs + 1
wrdata blocker_none.txt v(rfout)

* wanted tone over the record's last 10 ns, trapezoids on the solver's own steps. it only steers
* the search, and the post script measures every record again.
let points = length(time)
let inside = time[1,points-1] gt settle_time
let widths = time[1,points-1] - time[0,points-2]
let cosine = v(rfout) * cos(2 * pi * 2.5g * time)
let sine = v(rfout) * sin(2 * pi * 2.5g * time)
let real_part = mean(inside * widths * (cosine[1,points-1] + cosine[0,points-2])) * (points - 1) / 2
let imaginary_part = mean(inside * widths * (sine[1,points-1] + sine[0,points-2])) * (points - 1) / 2
let reference = 2 * sqrt(real_part^2 + imaginary_part^2) / 10n

* each blocker starts at -40 dbm, whose gain must equal the reference run's, then at a first guess
* inside the spread of the corners. the next level is the whole dbm under the 1 db crossing that
* the levels around it predict, until two levels 1 db apart bracket it. where one level stands
* alone, the drop in db is taken to rise as the blocker power to the 1.4, the middle of the
* corners near 1 db. the records are written in rising level at the end, as the post script reads them.
foreach blocker 1g9 3g5
  strcmp other $blocker 1g9
  if $other eq 0
    let frequency = 1.9g
    let first_guess = -15
  else
    let frequency = 3.5g
    let first_guess = -7
  end

  let plot_of = vector(61) * 0
  let level = -40
  let lower = -99
  let upper = 99
  let trials = 0
  let searching = 1
  while searching gt 0
    let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^(level / 10))
    alter @vblocker[sin] = [ 0 $&amplitude $&frequency ]
    tran 2p $&stop $&start
    let runs = runs + 1
    let trials = trials + 1
    let plot_of[level + 40] = runs
    set expected = tran{$&runs}
    strcmp named $curplot $expected
    if $named ne 0
      echo "error: the blocker run at $&level dBm went to plot $curplot, not $expected"
    end

    let points = length(time)
    let inside = time[1,points-1] gt settle_time
    let widths = time[1,points-1] - time[0,points-2]
    let cosine = v(rfout) * cos(2 * pi * 2.5g * time)
    let sine = v(rfout) * sin(2 * pi * 2.5g * time)
    let real_part = mean(inside * widths * (cosine[1,points-1] + cosine[0,points-2])) * (points - 1) / 2
    let imaginary_part = mean(inside * widths * (sine[1,points-1] + sine[0,points-2])) * (points - 1) / 2
    let wanted = 2 * sqrt(real_part^2 + imaginary_part^2) / 10n
    let drop = 20 * log10(reference / wanted)
    echo "blocker $blocker at $&level dBm: wanted gain falls $&drop dB"

    if drop lt 1
      let lower = level
      let drop_lower = drop
    else
      let upper = level
      let drop_upper = drop
    end

    if lower lt -40 or upper - lower eq 1 or level ge 20 or trials ge 8
      let searching = 0
    else
      if level eq -40
        let next = first_guess
      else
        if upper lt 99
          if lower gt -40
            let estimate = lower + (upper - lower) * log10(drop_lower) / (log10(drop_lower) - log10(drop_upper))
          else
            let estimate = upper - 10 * log10(drop_upper) / 1.4
          end
        else
          let estimate = lower - 10 * log10(drop_lower) / 1.4
        end
        let next = floor(estimate)
      end
      if next le lower
        let next = lower + 1
      end
      if next ge upper
        let next = upper - 1
      end
      if next gt 20
        let next = 20
      end
      let level = next
    end
  end

  if upper - lower gt 1 and lower ge -40 and upper le 20
    echo "error: after $&trials levels the $blocker blocker is bracketed by $&lower and $&upper dBm"
  end

  let candidate = -40
  let index = 0
  while candidate le 20
    let this = plot_of[candidate + 40]
    if this gt 0
      setplot tran{$&this}
      wrdata blocker_{$blocker}_{$&index}.txt v(rfout)
      echo $&candidate >> blocker_{$blocker}_levels.txt
      let index = index + 1
    end
    let candidate = candidate + 1
  end
end
.endc

.end
