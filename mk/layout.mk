# OTA layout and its plot

.PHONY: layout layout_png plots

layout: build/gds/lahsh_ota.gds

build/gds/lahsh_ota.gds: layout/lahsh_ota.py
	python3 layout/lahsh_ota.py $@

# the plot is committed, so it is made by hand and not by all
layout_png: doc/lahsh_ota_layout.png

doc/lahsh_ota_layout.png: build/gds/lahsh_ota.gds layout/plot_layout.py
	$${PYTHON_EXE:-python3} layout/plot_layout.py $< $@

plots: layout_png
