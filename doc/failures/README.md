# Design failure notes

Each note gives a failure met while HAMSUB was designed, its cause and its fix, or says that the fix is still open.
Every figure in these notes comes from a schematic simulation, except where a note says that the comparator
array was extracted. Unless a note names another run, the figure was
taken at tt while its block was designed, from the block's own bench (`signoff sim signoff/hamsub.toml BENCH
--corner tt`) or from a short deck of that block alone that was not kept. The solver setting was gear at
reltol=1e-4 until the project moved to trapezoidal integration at reltol=1e-3.

| Note | Block | Fix |
|---|---|---|
| filter-degeneration.md | transconductor | made |
| filter-node-loss.md | filter | made |
| filter-bias-start.md | filter bias | made |
| filter-vcm-coupling.md | filter vcm and benches | made |
| filter-fc-margin.md | filter bias | made by re-centring, replica loop open |
| filter-low-supply-common-mode.md | filter common mode at 1.08 V | made |
| flash-preamp-common-mode.md | comparator | made |
| flash-sr-latch-hysteresis.md | comparator | made |
| flash-preamp-bandwidth.md | comparator | made |
| flash-preamp-latch-common-mode.md | comparator | made |
| path-tt-timestep.md | path bench at tt with the adopted preamp | made, without xtrtol |
| flash-trap-timestep.md | flash bench | made |
| trimdac-step.md | trim DAC | made |
| trimdac-narrow-switches.md | trim DAC layout | made |
| trimdac-span.md | trim DAC reference current | made |
| cal-coupling-caps.md | cal bench | made |
| cal-run-time.md | cal bench | made, with its accuracy cost |
| cal-centring-memory.md | cal bench and comparator 8 | bench reading made, the memory of the drawn latch open |
| flash-late-decision.md | flash bench at ss_cold_low_bcs | open |
| cal-residual-not-measured.md | cal bench and its row | made |
| encoder-bubbles.md | encoder | made |
| path-mid-scale-sparkle.md | comparator and encoder at ss_cold | made |
| path-xtrtol-timestep.md | path bench | made, with gear integration |
| flash-array-wiring.md | drawn comparator array | made |
| path-ss-cold-end-codes.md | path at ss_cold with the drawn array | made |
| flash-stretched-evaluation.md | flash clock buffer | not adopted |
| flash-latch-balance.md | drawn comparator latch | made |
| flow-wire-scaling.md | calibration logic flow, report script | made |
| flow-figure-names.md | calibration logic flow, report script | made |
| model-noise-save.md | model bench | made |
| model-filter-fit.md | model, filter fit | made |
| filter-tuning-reach.md | filter bias codes at ss_cold and 85 C | open, window stated |
| filter-drawn-unit-capacitance.md | filter with the drawn transconductor | made |
| model-ramp-lag.md | model, flash thresholds | made, residual within one step |
| flash-bench-ramp-lag.md | flash bench | made, 1.3 times the CPU |
| flash-kickback-gain.md | comparator reference pair on the extracted array | made at tt, three layout differences open |
