# Ground-drop record: the 64 states at tt with the core extracted with and
# without wire resistance, outside CI. The sign-off stays capacitance-only.

GROUND_DIR := build/ground

.PHONY: ground-drop
ground-drop: all
	@mkdir -p $(GROUND_DIR)
	tclsh tcl/ground_config.tcl c $(GROUND_DIR)/vecmod_c.toml
	tclsh tcl/ground_config.tcl rc $(GROUND_DIR)/vecmod_rc.toml
	signoff sim $(GROUND_DIR)/vecmod_c.toml ground --corner tt --samples 0 --out $(GROUND_DIR)/c
	signoff sim $(GROUND_DIR)/vecmod_rc.toml ground --corner tt --samples 0 --out $(GROUND_DIR)/rc
	@tclsh tcl/ground_record.tcl $(GROUND_DIR)/c/spec/ground/tt $(GROUND_DIR)/rc/spec/ground/tt \
		> $(GROUND_DIR)/record.txt; status=$$?; cat $(GROUND_DIR)/record.txt; exit $$status
