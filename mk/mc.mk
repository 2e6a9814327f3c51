# Mismatch record: fixed-seed samples of ac and gm at every corner, outside CI

MC_OUT := build/signoff/mc
MC_SAMPLES := 30
MC_CORNERS := tt ss ff
MC_COMMA := ,
MC_CORNER_LIST := $(subst $(eval) ,$(MC_COMMA),$(strip $(MC_CORNERS)))

.PHONY: mc mc-record
mc: all
	signoff sim signoff/vecmod.toml ac gm --samples $(MC_SAMPLES) --corner $(MC_CORNER_LIST) -j 3 --out $(MC_OUT)
	$(MAKE) --no-print-directory mc-record

# tables of the mismatch record, from the runs' own figures
mc-record:
	tclsh tcl/mc_record.tcl $(MC_OUT)/spec $(MC_SAMPLES) $(MC_CORNERS) > build/mc_record.md.partial
	mv build/mc_record.md.partial build/mc_record.md
	@cat build/mc_record.md
