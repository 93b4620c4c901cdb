harness check for the unit benches
* One figure, which the tests replace by a missing or unusable value.

vlevel level 0 1
rlevel level 0 1k

.control
set num_threads=1
op
echo "harness_figure = 1.5"
.endc
.end
