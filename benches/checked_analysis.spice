* @ANALYSIS@, on the working state. Each ngspice analysis solves its own operating point from
* the start, and the kit's res_xhigh_po gives the biquad DC states that no chip reaches, so the
* analysis's operating point is held to the deck's state check and the analysis is rerun under
* Sparse, then under KLU from a 10 us transient, until it passes. A run where none passes
* prints bench_state_failed, which the post script refuses.
option keepopinfo
set bench_try = 0
set bench_ok = 0
while $bench_ok eq 0
  if $bench_try eq 1
    option sparse
  end
  if $bench_try eq 2
    option klu
    optran 0 0 0 10n 10u 0
  end
  if $bench_try eq 3
    echo bench_state_failed after @ANALYSIS@
    break
  end
  @ANALYSIS@
  set bench_plot = "$curplot"
  @OP_PLOT@
  let bench_tmp = @STATE@
  set bench_bad = "$&bench_tmp"
  setplot $bench_plot
  if $bench_bad eq 0
    set bench_ok = 1
  else
    echo bench_state_retry after @ANALYSIS@ (try $bench_try)
    let bench_tmp = $bench_try + 1
    set bench_try = "$&bench_tmp"
  end
end
option klu
optran 1 0 1 100n 10u 0
