# Core layout from the Magic script

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
all: layout
layout: build/layout/vm_core.gds

# Magic reports a refused command on the console and carries on, so the log is
# searched as well as the GDS checked.
build/layout/vm_core.gds: layout/vm_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/vm_core.log 2>&1
	@if grep -i "error\|illegal\|can't\|cannot" build/layout/vm_core.log; then rm -f $@; exit 1; fi
	@test -s $@ || { tail -20 build/layout/vm_core.log; exit 1; }

PYTHON_EXE ?= python3

# Every DC path of the core that the path list names, against half the kit's
# electromigration limit at 90 C
.PHONY: em
em: build/layout/vm_core.gds layout/vm_core_paths.txt tests/em_check.py
	$(PYTHON_EXE) tests/em_check.py $< vm_core layout/vm_core_paths.txt

# Picture of the core for doc/, not part of CI
.PHONY: layout-plot
layout-plot: build/layout/vm_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< doc/vm_core_layout.png
