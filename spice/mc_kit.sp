* mc_kit.sp  The kit's own Monte Carlo draws at one arc point
* ------------------------------------------------------------------
* seed {{seed}}, {{count}} runs, each printing every instance's drawn terms

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Testbenches
* ------------------------------------------------------------------
* bench begin
* bench end

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
* The section draws every agauss term when the deck is read, from a
* generator that no seed reaches yet, and .options seed would give every
* mc_source the same draws. Each run therefore draws again by mc_source
* after setseed, which repeats from run to run.
.control
setseed {{seed}}
let run = 0
while run < {{count}}
  mc_source
  tran {{step}} {{stop}}
  echo kit run $&run
{{prints}}
  let run = run + 1
end
.endc

.end
