* Templates of a checked analysis, filled in by benches/checked.py. Each ngspice analysis
* solves its own operating point from the start, and the kit's res_xhigh_po gives our cells DC
* states that no chip reaches, so each analysis is held to the working state and rerun under
* Sparse without gmin stepping, then under KLU from a 10 us transient, until it holds. A run
* where none holds prints bench_state_failed, which the post scripts refuse. A transient
* operating point has the node voltages of the DC one but not its supply currents (444 against
* 309 uA in one conveyor run), so the log names the analysis being solved, and a post script
* that reads a DC current refuses an op that rested on one.
* @@ analysis
option keepopinfo
set bench_try = 0
set bench_ok = 0
* Newton, gmin stepping where the deck's bench_gmin is 1, source stepping, and a transient
* operating point last
optran 1 $bench_gmin 1 100n 10u 0
while $bench_ok eq 0
  if $bench_try eq 1
    option sparse
    optran 1 0 1 100n 10u 0
  end
  if $bench_try eq 2
    option klu
    optran 0 0 0 10n 10u 0
  end
  if $bench_try eq 3
    echo bench_state_failed after @ANALYSIS@
    break
  end
  echo bench_state_solving @ANALYSIS@ (try $bench_try)
  @ANALYSIS@
  * an analysis that leaves no vectors counts as off the state
  set bench_bad = 1
  set bench_plot = "$curplot"
  @OP_PLOT@
@STATE@
  set bench_bad = "$&bench_tmp"
  setplot $bench_plot
  if $bench_bad eq 0
    set bench_ok = 1
    if $bench_try eq 2
      echo bench_state_transient after @ANALYSIS@
    end
  else
    echo bench_state_retry after @ANALYSIS@ (try $bench_try)
    let bench_tmp = $bench_try + 1
    set bench_try = "$&bench_tmp"
  end
end
option klu
optran 1 $bench_gmin 1 100n 10u 0
* @@ noise_reference
* The noise analysis leaves no operating point to look at, so its gain at one point of the
* sweep must agree within 0.1 % with a checked sweep at that point, with 1 A or 1 V of AC on
* the noise analysis's input
let bench_acmag = @@SOURCE@[acmag]
set bench_acmag = "$&bench_acmag"
alter @@SOURCE@[acmag] = 1
* @@ noise
let bench_gain = abs(@OUTPUT@)
set bench_gain = "$&bench_gain"
* ngspice 45 has no noise analysis under KLU
option sparse
set bench_try = 0
set bench_ok = 0
while $bench_ok eq 0
  if $bench_try eq 1
    optran 0 0 0 10n 10u 0
  end
  if $bench_try eq 2
    echo bench_state_failed after @ANALYSIS@
    break
  end
  echo bench_state_solving @ANALYSIS@ (try $bench_try)
  @ANALYSIS@
  set bench_bad = 1
  setplot previous
  let bench_tmp = abs(onoise_spectrum[@INDEX@] / inoise_spectrum[@INDEX@] / $bench_gain - 1) gt 1e-3
  set bench_bad = "$&bench_tmp"
  setplot next
  if $bench_bad eq 0
    set bench_ok = 1
    if $bench_try eq 1
      echo bench_state_transient after @ANALYSIS@
    end
  else
    echo bench_state_retry after @ANALYSIS@ (try $bench_try)
    let bench_tmp = $bench_try + 1
    set bench_try = "$&bench_tmp"
  end
end
optran 1 $bench_gmin 1 100n 10u 0
option klu
alter @@SOURCE@[acmag] = $bench_acmag
