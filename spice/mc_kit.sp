* mc_kit.sp  The kit's own Monte Carlo draws at one arc point
* ------------------------------------------------------------------
* rndseed {{seed}}, {{count}} runs, each printing every instance's drawn terms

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
* The section draws every agauss term when the deck is read, and mc_source
* draws them again before each later run.
.control
set rndseed={{seed}}
let run = 0
while run < {{count}}
  if run > 0
    mc_source
  end
  tran {{step}} {{stop}}
  echo kit run $&run
{{prints}}
  let run = run + 1
end
.endc

.end
