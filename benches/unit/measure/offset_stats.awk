# Latch offset statistics over seeds
# Input: one line of offsets in mV, one a seed. A seed set whose offsets are all equal had no
# mismatch applied, so it fails like a missing value.

{
  if (NF < 2) { print "unit: latch_offset needs two seeds or more, got " NF; failed = 1; exit 1 }
  for (i = 1; i <= NF; i++) {
    if ($i !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) {
      print "unit: latch_offset value " $i " is no number"; failed = 1; exit 1
    }
    sum += $i
  }
  mean = sum / NF

  # spread and worst magnitude
  for (i = 1; i <= NF; i++) {
    deviation = $i - mean
    square += deviation * deviation
    magnitude = $i < 0 ? -$i : $i
    if (i == 1 || magnitude > worst) worst = magnitude
  }
  if (square == 0) {
    print "unit: latch_offset is equal at every seed, no mismatch was applied"; failed = 1; exit 1
  }
  printf "latch_offset_mean_mv = %.3f\nlatch_offset_sigma_mv = %.3f\nlatch_offset_worst_mv = %.3f\n", mean, sqrt(square / NF), worst
  done = 1
}

END {
  if (failed) exit 1
  if (!done) { print "unit: latch_offset got no offsets"; exit 1 }
}
