* arc_benchmark.sp  Arc points of one kit cell in one ngspice run
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}
xdut {{nodes}} {{cell}}
cload {{output}} 0 1e-15

* ------------------------------------------------------------------
* Input sources
* ------------------------------------------------------------------
* source begin
vin_{{pin}} in_{{pin}} 0 pwl(0 0 1 0)
* source end

* ------------------------------------------------------------------
* Points
* ------------------------------------------------------------------
* Each point sets every input source and the load before its own
* transient, so no level is carried over from the point before.
.control
* bench begin
echo benchmark bench {{bench}}
* level begin
alter @vin_{{pin}}[pwl] = [ {{points}} ]
* level end
alter cload = {{load}}
tran {{step}} {{stop}}
meas tran b{{bench}}_delay trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ v({{output}}) val={{output_level}} {{output_edge}}=1
meas tran b{{bench}}_transition trig v({{output}}) val={{first_level}} {{output_edge}}=1 targ v({{output}}) val={{second_level}} {{output_edge}}=1
meas tran b{{bench}}_last when v({{output}})={{second_level}} {{output_edge}}=1
meas tran b{{bench}}_before find v({{output}}) at={{edge_start}}
meas tran b{{bench}}_after find v({{output}}) at={{final_time}}

* bench end
* Analysis time summed over every transient of the circuit
rusage time
.endc

.end
