# Measurement package tests

.PHONY: test
test:
	tclsh tests/all.tcl
