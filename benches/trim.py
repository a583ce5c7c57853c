import os

from spilda import bench, prediction, trim
from spilda.oppoint import thermal_voltage

# One ngspice run holds the whole procedure, because a run is one mismatch sample and keeps it across
# alterparam and reset. Every reset drops the simulator's temperature back to the corner's, so each
# phase sets it again after its reset.
DECK = """Spilda f0 trim, the tester's procedure at the test condition and f0 at the corner
.include {header}
.include {netlist}
.include benches/channel.spice

.param test_enable = 1
Vdd VDD 0 {{vdd}}
Ven ENABLE 0 {{vdd*test_enable}}
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0 ac 1
Vsignal SIGNAL IIN 0

* CONDITION PROBES
* one resistor follows the simulator's temperature at 1 %/K from 27 C, the other follows temp_c
.model temperature_probe R tc1=0.01 tnom=27
Vsimulator SIMULATOR 0 1
Rsimulator SIMULATOR 0 1000 temperature_probe
Vparameter PARAMETER 0 1
Rparameter PARAMETER 0 {{1000*(1 + 0.01*(temp_c - 27))}}

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
echo "* trim readings" > readings.txt

* DEFAULT CODE
alterparam vdd = {test_vdd}
alterparam temp_c = {test_temp}
alterparam trim_code = {default_code}
{settle_first}
{predict_first}
{choice}
print itest_first >> readings.txt
print f0_pred_first >> readings.txt
print code_first >> readings.txt
set code_first = "$&code_first"

* CHOSEN CODE AND SECOND READING
alterparam trim_code = $code_first
{settle_second}
{predict_second}
{correction}
print itest_second >> readings.txt
print f0_pred_second >> readings.txt
print code >> readings.txt
set code = "$&code"

* TEST_EN LOW AT THE TEST CONDITION
alterparam trim_code = $code
alterparam test_enable = 0
{settle_test}
ac dec 200 300 3000
wrdata ac_test.txt i(v.xh.vbp)

* CORNER
alterparam vdd = {vdd}
alterparam temp_c = {temp_c}
{settle_corner}
ac dec 200 300 3000
wrdata ac_corner.txt i(v.xh.vbp)
.endc
.end
"""

# the reading and the tester's prediction from it
PREDICT = """let itest_{phase} = -i(vpad)
let f0_pred_{phase} = itest_{phase}/({ratio}*2*pi*{capacitance}*{slope}*{thermal_voltage})"""

# reset, the source's return at the input node's voltage, the operating point and the condition it ran at
SETTLE = """reset
option temp = {temp}
op
let input_node = v(iin)
alter v.xh.vreturn dc = $&input_node
op
print all > op_{phase}.txt
let vdd_{phase} = v(vdd)
let temp_{phase} = 27 + (1/(1000*abs(i(vsimulator))) - 1)/0.01
let temp_c_{phase} = 27 + (1/(1000*abs(i(vparameter))) - 1)/0.01
print vdd_{phase} >> readings.txt
print temp_{phase} >> readings.txt
print temp_c_{phase} >> readings.txt"""


folder = bench.run_folder()
vdd, temp = bench.corner()
header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

conditions = {phase: (vdd, temp) if phase == "corner" else (trim.TEST_VDD, trim.TEST_TEMP) for phase in trim.PHASES}
deck = DECK.format(
    header=header, netlist=netlist, vdd=vdd, temp_c=temp, test_vdd=trim.TEST_VDD, test_temp=trim.TEST_TEMP,
    default_code=trim.DEFAULT_CODE,
    **{f"predict_{phase}": PREDICT.format(
        phase=phase, ratio=prediction.RATIO, capacitance=f"{prediction.CAPACITANCE:.15g}",
        slope=f"{prediction.SLOPE:.15g}", thermal_voltage=f"{thermal_voltage(trim.TEST_TEMP):.15g}")
       for phase in ("first", "second")},
    choice=trim.control(trim.CHOICE), correction=trim.control(trim.CORRECTION),
    **{f"settle_{phase}": SETTLE.format(phase=phase, temp=conditions[phase][1]) for phase in trim.PHASES})
bench.run_deck(folder, "trim", deck)

# every operating point must be the channel's own, at the condition that its phase asked for
for phase, (phase_vdd, phase_temp) in conditions.items():
    bench.input_bias_error_pct(bench.operating_point(folder / f"op_{phase}.txt", phase_vdd, phase_temp))

for name, value in trim.evaluate(folder, vdd, temp).items():
    bench.emit(name, value)
