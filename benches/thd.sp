Spilda THD at the BP output, modulation index 0.5 at the measured f0
.include benches/channel.spice

Vdd VDD 0 {vdd}
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0 ac 1 sin(0 1n 1k)
Vsignal SIGNAL IIN 0

.control
op
let input_node = v(iin)
alter v.xh.vreturn dc = $&input_node
op
print all > op.txt
let current = v(xdut.vr)*abs(i(v.xh.vprobe))/0.05
let amplitude = 0.5*current
set amplitude = "$&amplitude"

* the tone goes to the peak of the BP response
ac dec 200 300 3000
let magnitude = mag(i(v.xh.vbp))
let peak = 0
let k = 0
while k < length(magnitude)
  if magnitude[k] > magnitude[peak]
    let peak = k
  end
  let k = k + 1
end
let tone = real(frequency[peak])
echo "tone_hz = $&tone" > tone.txt

alter @iin[sin] = [ 0 $amplitude $&tone ]
let period = 1/tone
let stop = 24*period
let step = period/400
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata thd.txt i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp) i(vsignal)
.endc
.end
