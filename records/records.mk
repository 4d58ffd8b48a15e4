# records outside CI: the crossings and the slow power-up (doc/crossings.md)

RECORDS_CONFIG := records/crossings.toml
RECORDS_OUT    ?= build/records
RECORDS_JOBS   ?= 3

# The records simulate the extracted first stage; RECORDS_NETLIST=--schematic
# takes the schematics instead.
RECORDS_NETLIST ?=

CROSSINGS      := ss_cold_rc_low ff_hot_low_vdd ff_hot_rc_high ss_cold_high_vdd ff_hot_low_vdd_rc_high
BLOCK_BENCHES  := startup trim noise stage1_loops stage2_loops buffer_loop
RAMP_CORNERS   := tt ss_cold

BLOCK_RUNS    := $(foreach corner,$(CROSSINGS),$(addsuffix .$(corner),$(addprefix crossing.,$(BLOCK_BENCHES))))
CHANNEL_RUNS  := $(addprefix crossing.channel.,$(CROSSINGS))
RAMP_RUNS     := $(addprefix ramp.channel_ramp.,$(RAMP_CORNERS))

.PHONY: crossings crossings_blocks crossings_channel slow_ramp $(BLOCK_RUNS) $(CHANNEL_RUNS) $(RAMP_RUNS)

# each run is its own signoff sim, so a miss or a crash stops none of the others
crossings: cosim
	$(MAKE) --no-print-directory -k -j $(RECORDS_JOBS) $(BLOCK_RUNS) $(CHANNEL_RUNS)

crossings_blocks:
	$(MAKE) --no-print-directory -k -j $(RECORDS_JOBS) $(BLOCK_RUNS)

crossings_channel: cosim
	$(MAKE) --no-print-directory -k -j $(RECORDS_JOBS) $(CHANNEL_RUNS)

slow_ramp: cosim
	$(MAKE) --no-print-directory -k -j $(RECORDS_JOBS) $(RAMP_RUNS)

# crossing.BENCH.CORNER and ramp.BENCH.CORNER
record_bench  = $(word 2,$(subst ., ,$(1)))
record_corner = $(word 3,$(subst ., ,$(1)))

$(BLOCK_RUNS) $(CHANNEL_RUNS) $(RAMP_RUNS):
	@mkdir -p $(RECORDS_OUT)
	@echo "== $(call record_bench,$@) at $(call record_corner,$@)"
	@status=0; \
	/usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o $(RECORDS_OUT)/$@.time \
	  $(SIGNOFF) sim $(RECORDS_CONFIG) $(call record_bench,$@) --corner $(call record_corner,$@) \
	  --samples 0 $(RECORDS_NETLIST) -j 1 --out $(RECORDS_OUT)/$@ > $(RECORDS_OUT)/$@.log 2>&1 || status=$$?; \
	cat $(RECORDS_OUT)/$@.log $(RECORDS_OUT)/$@.time; \
	exit $$status

# channel records on the extracted first stage: the gain change and the detector
# gate sweep (doc/detector.md)
CHANNEL_RECORDS_CONFIG := records/channel_records.toml
DETECTOR_VGATES        := 0.9 0.6 0.5 0.45 0.42 0.4
DETECTOR_RUNS          := $(addprefix detector.vgate_,$(DETECTOR_VGATES))

.PHONY: gain_switch detector_sweep noise_spectrum plots $(DETECTOR_RUNS)

# one signoff sim at tt: configuration, bench, out folder, extra arguments
define tt_record
	@mkdir -p $(RECORDS_OUT)
	@echo "== $(2) $(4)"
	@status=0; \
	/usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o $(RECORDS_OUT)/$(3).time \
	  $(SIGNOFF) sim $(1) $(2) --corner tt --samples 0 $(4) \
	  -j 1 --out $(RECORDS_OUT)/$(3) > $(RECORDS_OUT)/$(3).log 2>&1 || status=$$?; \
	cat $(RECORDS_OUT)/$(3).log $(RECORDS_OUT)/$(3).time; \
	exit $$status
endef

gain_switch: cosim
	$(call tt_record,$(CHANNEL_RECORDS_CONFIG),gain_switch,gain_switch,)

detector_sweep: cosim
	$(MAKE) --no-print-directory -k -j $(RECORDS_JOBS) $(DETECTOR_RUNS)

$(DETECTOR_RUNS): detector.vgate_%:
	$(call tt_record,$(CHANNEL_RECORDS_CONFIG),detector_channel,$@,--at vgate=$*)

# the detector rows of sign-off (0.5 MOhm at tt) at ss_cold and ff_hot, each at the
# gate level that gives 0.5 MOhm at its corner
DETECTOR_VGATE_ss_cold := 0.536
DETECTOR_VGATE_ff_hot  := 0.382
DETECTOR_CORNER_RUNS   := $(addprefix detector_500k.,ss_cold ff_hot)

.PHONY: detector_corners $(DETECTOR_CORNER_RUNS)

detector_corners: cosim
	$(MAKE) --no-print-directory -k -j 2 $(DETECTOR_CORNER_RUNS)

$(DETECTOR_CORNER_RUNS): detector_500k.%:
	$(call corner_record,$(CHANNEL_RECORDS_CONFIG),detector_channel,$*,$@,--at vgate=$(DETECTOR_VGATE_$*))

# the same bench at the fast, hot, low-supply crossing with res and cap high
# (records/crossings.toml), whose rows hold it to the gain and offset rows
DETECTOR_CROSSING := ff_hot_low_vdd_rc_high

.PHONY: detector_crossing

detector_crossing: cosim
	$(call corner_record,$(RECORDS_CONFIG),detector_channel,$(DETECTOR_CROSSING),detector_500k.$(DETECTOR_CROSSING),--at vgate=$(DETECTOR_VGATE_ff_hot))

# The spectrum is the noise bench swept from 100 Hz to 10 MHz and written out by
# ngspice. Its deck is made from benches/noise.sp, so its circuit is always the
# noise bench's. The greps stop the target once that deck loses a line replaced here.
NOISE_SPECTRUM_DECK := build/noise_spectrum/noise_spectrum.sp

$(NOISE_SPECTRUM_DECK): benches/noise.sp
	@mkdir -p $(dir $@)
	sed -e '1s/.*/stage 1 input-referred noise spectrum, chopper held in phase c1/' \
	    -e 's/^noise v(o1p,o1n) vsig lin 1 20k 20k 1$$/noise v(o1p,o1n) vsig dec 20 100 10meg/' \
	    -e '/^let vn_nv = /d' -e '/^echo "vn_nv = /d' \
	    -e 's/^setplot noise1$$/setplot noise1\nset wr_singlescale\nset wr_vecnames\nwrdata noise_spectrum.txt inoise_spectrum/' \
	    $< > $@.tmp
	@grep -q '^noise v(o1p,o1n) vsig dec 20 100 10meg$$' $@.tmp && grep -q '^wrdata noise_spectrum.txt' $@.tmp \
	  || { echo "benches/noise.sp no longer has the lines the spectrum deck replaces"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

noise_spectrum: $(NOISE_SPECTRUM_DECK)
	$(call tt_record,records/noise_spectrum.toml,noise_spectrum,noise_spectrum,)

# datasheet plots, each from the run named on its line
PLOTS_OUT       ?= doc
PLOTS_TRANSIENT ?= $(RECORDS_OUT)/gain_switch/spec/gain_switch/tt/gain_switch_wave.txt
PLOTS_NOISE     ?= $(RECORDS_OUT)/noise_spectrum/spec/noise_spectrum/tt/noise_spectrum.txt
PLOTS_VALUES    ?= build/signoff/habchop/spec/values.csv

plots:
	python3 doc/plots.py transient "$(PLOTS_TRANSIENT)" $(PLOTS_OUT)/channel_transient.png
	python3 doc/plots.py noise "$(PLOTS_NOISE)" $(PLOTS_OUT)/noise_spectrum.png
	python3 doc/plots.py corners "$(PLOTS_VALUES)" $(PLOTS_OUT)/gain_corners.png

# demodulator records (records/demod.toml): the averaged sample at block level,
# the channel's burst recovery at the corners that CI leaves out, and the noise
# that the held output carries, from a seeded input source
DEMOD_CONFIG       := records/demod.toml
DEMOD_WINDOW_RUNS  := $(addprefix demod_window.,tt ss_cold ff_hot)
BURST_RUNS         := $(addprefix burst.,ss_cold ff_hot)
NOISE_FOLD_START   ?= 0.95e-3
NOISE_FOLD_STOP    ?= 10.3e-3

.PHONY: demod_window burst_corners noise_fold $(DEMOD_WINDOW_RUNS) $(BURST_RUNS)

demod_window:
	$(MAKE) --no-print-directory -k -j 2 $(DEMOD_WINDOW_RUNS)

burst_corners: cosim
	$(MAKE) --no-print-directory -k -j 2 $(BURST_RUNS)

# one signoff sim at one corner: configuration, bench, corner, out folder, extra arguments
define corner_record
	@mkdir -p $(RECORDS_OUT)
	@echo "== $(2) at $(3)"
	@status=0; \
	/usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o $(RECORDS_OUT)/$(4).time \
	  $(SIGNOFF) sim $(1) $(2) --corner $(3) --samples 0 $(5) \
	  -j 1 --out $(RECORDS_OUT)/$(4) > $(RECORDS_OUT)/$(4).log 2>&1 || status=$$?; \
	cat $(RECORDS_OUT)/$(4).log $(RECORDS_OUT)/$(4).time; \
	exit $$status
endef

$(DEMOD_WINDOW_RUNS): demod_window.%:
	$(call corner_record,$(DEMOD_CONFIG),demod_window,$*,$@,)

$(BURST_RUNS): burst.%:
	$(call corner_record,$(CONFIG),channel_burst,$*,$@,)

# The source's include is written first. The deck runs to the source's end, about
# 10 ms of the whole channel (over half an hour), so this is not part of CI. Its
# 180 held values put the density within about 9 % (one standard error).
NOISE_FOLD_RUNS    := $(addprefix noise_fold.,tt ff_hot)

.PHONY: $(NOISE_FOLD_RUNS)

# both corners share the one seeded source, written before either starts
noise_fold: cosim
	python3 benches/noise_fold_source.py --start $(NOISE_FOLD_START) --stop $(NOISE_FOLD_STOP) \
	  --out build/noise_fold/input_noise.inc
	$(MAKE) --no-print-directory -k -j 2 $(NOISE_FOLD_RUNS)

$(NOISE_FOLD_RUNS): noise_fold.%:
	$(call corner_record,$(DEMOD_CONFIG),noise_fold,$*,$@,--at tstop=$(NOISE_FOLD_STOP))

# block supply currents at tt and the chopper phases' non-overlap at the three
# corners, the figures of the README's block table
.PHONY: block_currents phasegen_overlap

block_currents:
	$(call tt_record,$(CHANNEL_RECORDS_CONFIG),block_currents,block_currents,)

comma := ,

phasegen_overlap:
	$(call corner_record,$(CHANNEL_RECORDS_CONFIG),phasegen_overlap,tt$(comma)ss_cold$(comma)ff_hot,phasegen_overlap,)

# the drift bench on five mismatch samples (and the nominal die), at tt
.PHONY: drift_samples

drift_samples: cosim
	@mkdir -p $(RECORDS_OUT)
	@status=0; \
	/usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" -o $(RECORDS_OUT)/drift_samples.time \
	  $(SIGNOFF) sim $(CHANNEL_RECORDS_CONFIG) drift --corner tt --samples 5 -j 3 \
	  --out $(RECORDS_OUT)/drift_samples > $(RECORDS_OUT)/drift_samples.log 2>&1 || status=$$?; \
	cat $(RECORDS_OUT)/drift_samples.log $(RECORDS_OUT)/drift_samples.time; \
	exit $$status
