# Loop benches' operating point guess

.PHONY: loop_nodeset

# benches/loop_nodeset.inc, after a change to a cell that the loop benches simulate
loop_nodeset: rtl layout
	python3 benches/loop_nodeset.py
