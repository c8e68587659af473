MAGPIE := target/release/magpie
PYTHON_EXE ?= /opt/eda/bin/python3
VIEWS := build/views
GMID := build/gmid
DESIGNS := frontend tg_sampler
# Cells that hold transistors or PNPs. The MiM capacitor cells are left out because they hold no
# device that needs a guard ring, and the check refuses a cell in which it finds none.
GUARDED_CELLS := magpie_pnp_array magpie_bias magpie_dveb_core magpie_boot_switch magpie_switch_pair magpie_frontend \
	magpie_tg_sampler

.PHONY: all gmid views commit-views signoff compare predict test cargo-test guard-rings guard-ring-tests lef-read lef-read-tests bench-tests \
	mismatch-study pair-study track-study mc400 schematic-faults frontend-picture \
	datasheet datasheet-tests linearity-study compare-tg-schematic crossings noise-sources noise-repeat

all: views signoff

$(MAGPIE): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	cargo build --release --locked

# TABLES
# The tool is only an order-only prerequisite, so a patched copy of the tool does not rebuild the tables.
gmid: $(GMID)/manifest.txt

$(GMID)/manifest.txt: designs/gmid.toml | $(MAGPIE)
	$(MAGPIE) gmid designs/gmid.toml --out $(GMID)

# VIEWS
# Sizing writes build/views/NAME.sized.toml; the views are drawn from the committed copy,
# so rebuilt holds sizing and drawing apart.
views: $(MAGPIE) $(GMID)/manifest.txt
	for design in $(DESIGNS); do \
		$(MAGPIE) size designs/$$design.toml --out $(VIEWS) || exit 2; \
		$(MAGPIE) views designs/$$design.sized.toml --out $(VIEWS) || exit 2; \
	done

commit-views: $(MAGPIE) $(GMID)/manifest.txt
	for design in $(DESIGNS); do \
		$(MAGPIE) size designs/$$design.toml --out $(VIEWS) || exit 2; \
		cp $(VIEWS)/$$design.sized.toml designs/; \
	done
	$(MAKE) views
	cp $(VIEWS)/cells/*.spice cells/
	cp $(VIEWS)/lef/*.lef lef/

# CHECKS
guard-rings: views
	status=0; for cell in $(GUARDED_CELLS); do \
		$(PYTHON_EXE) checks/guard_rings.py $(VIEWS)/gds/$$cell.gds || status=1; \
	done; exit $$status

signoff: views
	signoff run signoff/magpie.toml

# PREDICTIONS
predict: $(MAGPIE) $(GMID)/manifest.txt
	for design in $(DESIGNS); do $(MAGPIE) predict designs/$$design.sized.toml || exit 2; done

# Both blocks are compared before the target fails.
compare: $(MAGPIE) $(GMID)/manifest.txt
	status=0; for design in $(DESIGNS); do \
		$(MAGPIE) compare designs/$$design.sized.toml --values build/signoff/magpie/spec/values.csv || status=1; \
	done; exit $$status

# The TG sampler's Ron on its schematic at three points, without a signoff run; the planted
# ron_prediction_doubled runs it.
compare-tg-schematic: views
	$(MAGPIE) compare designs/tg_sampler.sized.toml --schematic --rows tg_ron --corner tt,ss,ff --temp 27 --vdd 2.5 \
		--out build/compare_tg --jobs 1

# STUDIES
# Not part of CI: 300 mismatch samples of the DC core on its schematic, for doc/dveb_core.rst.
mismatch-study: views
	signoff sim signoff/magpie.toml core_dc --schematic --samples 300 --corner tt --at vdd=2.5 \
		| tee build/mismatch_study.txt

# TESTS
cargo-test: $(GMID)/manifest.txt
	cargo test --release --locked

# OpenROAD reads the committed abstracts after the kit's technology LEF, as a placer does.
lef-read: views
	$(PYTHON_EXE) checks/lef_read.py lef/*.lef

lef-read-tests:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v tests.lef.test_lef_read

guard-ring-tests: views
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v tests.guard_rings.test_guard_rings

# The bench self-tests run in two halves at once, one ngspice each, to share the two cores of CI.
BENCH_TESTS_A := tests.benches.test_track tests.benches.test_linearity tests.benches.test_tg_track \
	tests.benches.test_tg_noise tests.faults.test_schematic_fault
BENCH_TESTS_B := tests.benches.test_array_dc tests.benches.test_core_dc tests.benches.test_boot_track \
	tests.benches.test_pair_track tests.benches.test_tg_pair tests.benches.test_noise
bench-tests: views
	rm -f build/bench_tests_a.status build/bench_tests_b.status
	( PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v $(BENCH_TESTS_A) > build/bench_tests_a.log 2>&1; \
		echo $$? > build/bench_tests_a.status ) & \
	( PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v $(BENCH_TESTS_B) > build/bench_tests_b.log 2>&1; \
		echo $$? > build/bench_tests_b.status ) & \
	wait; cat build/bench_tests_a.log build/bench_tests_b.log; \
	test "$$(cat build/bench_tests_a.status)" = 0 && test "$$(cat build/bench_tests_b.status)" = 0

datasheet-tests:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v tests.datasheet.test_datasheet tests.mc400.test_mc400

# Magic's resistance extraction crashes on the block of hold_nodes_shorted_both, so its row also
# runs here on the schematic of a patched copy.
schematic-faults: views
	tests/faults/schematic_fault.sh tests/faults/hold_nodes_shorted_both.patch fe_sample_error_typical tt 27 2.5

# compare reads the figures of the signoff run, so it comes last
test: gmid cargo-test guard-rings guard-ring-tests lef-read lef-read-tests bench-tests datasheet-tests schematic-faults signoff
	$(MAKE) compare

# Not part of CI: the switch pair after extraction at every corner, temperature and supply, for
# doc/boot_switch.rst.
pair-study: views
	signoff sim signoff/magpie.toml pair_track -j 5 --corner tt,ss,ff --at temp=0,27,100 --at vdd=2.5,3.3,3.6 \
		--out build/pair_study | tee build/pair_study.txt

# Not part of CI: the track bench of the extracted front end at every corner, temperature and supply,
# without mismatch, for the notes.
track-study: views
	signoff sim signoff/magpie.toml track -j 6 --samples 0 --corner tt,ss,ff --at temp=0,27,100 \
		--at vdd=2.5,3.3,3.6 --out build/track_study | tee build/track_study.txt

# Not part of CI: 400 fixed-seed mismatch samples of the track bench on the extracted front end at tt,
# 27 °C and 2.5 V, about 35 minutes on three cores, for doc/monte_carlo.rst. doc/mc400.py reads the samples
# and writes doc/mc400.png; it needs matplotlib (PLOT_PYTHON).
MC400_SAMPLES := 400
mc400: views
	signoff sim signoff/magpie.toml track --samples $(MC400_SAMPLES) --corner tt --at temp=27 --at vdd=2.5 -j 3 \
		--out build/mc400 | tee build/mc400.txt
	$(PLOT_PYTHON) doc/mc400.py build/mc400/spec/values.csv doc/mc400.png --samples $(MC400_SAMPLES) \
		--run "make mc400 at $$(git rev-parse --short HEAD), $$(date -u +%F)"

# NOISE
# Not part of CI: the trnoise sources of benches/noise.sp from the static bench on the extracted cells at the
# noise row's point. The generated file is committed.
noise-sources: views
	signoff sim signoff/magpie.toml noise_static --corner tt --at temp=100 --at vdd=2.5 --out build/noise_sources
	python3 benches/noise_sources.py build/noise_sources/spec/noise_static/tt_temp_100.0_vdd_2.5/run.log \
		--origin "the noise_static bench at tt, 100 C, 2.5 V on the extracted cells" --out benches/noise_sources.sp

# Not part of CI: two runs of the noise bench of 900 samples each, which must agree within 10 %, for
# doc/noise.rst. Each takes about an hour on one core.
NOISE_REPEAT_SAMPLES := 900
noise-repeat: views
	for run in 1 2; do \
		signoff sim signoff/magpie.toml noise --corner tt --at temp=100 --at vdd=2.5 --at samples=$(NOISE_REPEAT_SAMPLES) \
			--out build/noise_repeat/run$$run > build/noise_repeat_run$$run.txt 2>&1 & \
	done; wait
	python3 benches/noise_agree.py build/noise_repeat/run1/spec/noise/*/run.log build/noise_repeat/run2/spec/noise/*/run.log \
		--least-samples $(NOISE_REPEAT_SAMPLES)

# Not part of CI: the linearity bench of the extracted front end at its nine points, for the notes.
linearity-study: views
	signoff sim signoff/magpie.toml linearity -j 5 --corner tt,ss,ff --at vdd=2.5,3.3,3.6 \
		--out build/linearity_study | tee build/linearity_study.txt

# Not part of CI: each block's shortest bench at the crossings of the specification's ranges that CI
# does not run, for doc/crossings.rst, with the corners of signoff/crossings.toml, which pair each MOS
# corner with other passive corners than the specification's. Ron is worst at 100 C and 2.5 V, gate
# stress at 0 C and 3.6 V (raised only by high MiM capacitance), and the sampled error at 100 C and
# 3.6 V (raised only by low MiM capacitance).
CROSSINGS := signoff sim signoff/crossings.toml
crossings: views
	mkdir -p build/crossings
	{ $(CROSSINGS) track boot_track tg_track core_dc -j 2 --samples 0 \
		--corner tt_rlow_chigh,tt_rhigh_clow,ss_rlow_chigh,ff_rhigh_chigh --at temp=100 --at vdd=2.5 \
		--out build/crossings/hot_2.5V && \
	$(CROSSINGS) track boot_track -j 2 --samples 0 \
		--corner tt_rlow_chigh,ss_rlow_chigh,ff_rhigh_chigh --at temp=0 --at vdd=3.6 \
		--out build/crossings/cold_3.6V && \
	$(CROSSINGS) track -j 2 --samples 0 --corner tt_rhigh_clow --at temp=100 --at vdd=3.6 \
		--out build/crossings/hot_3.6V; } 2>&1 | tee build/crossings.txt

# PICTURES
# Not part of CI: the layouts of the front end and the TG sampler as small PNGs for the datasheet, in the layer colours
# of the PDK.
frontend-picture: views
	$(PYTHON_EXE) doc/layout_picture.py $(VIEWS)/gds/magpie_frontend.gds magpie_frontend doc/frontend_layout.png
	$(PYTHON_EXE) doc/layout_picture.py $(VIEWS)/gds/magpie_tg_sampler.gds magpie_tg_sampler doc/tg_sampler_layout.png

# Not part of CI: the plot of the linearity sweep and the table of rows in doc/frontend.rst, from the
# last signoff run. RUN names that run in both files, and the plot needs matplotlib.
SIGNOFF_SPEC := build/signoff/magpie/spec
PLOT_PYTHON ?= python3
datasheet:
	test -n "$(RUN)" || { echo "datasheet: name the run, RUN='signoff run at COMMIT, DATE'"; exit 2; }
	$(PLOT_PYTHON) doc/dveb_plot.py $(SIGNOFF_SPEC)/values.csv doc/frontend_dveb.png --run "$(RUN)"
	python3 doc/row_table.py $(SIGNOFF_SPEC)/table.md doc/frontend_rows.rst --run "$(RUN)"
