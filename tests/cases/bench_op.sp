Operating points with the node names of the channel bench, written by print all
.subckt dut vdd iin
vlog iin 0 0.45
ip 0 vr 5.4n
r1 vr 0 10Meg
is1 0 s1 8n
rs1 s1 0 10Meg
is2 0 s2 8.1n
rs2 s2 0 10Meg
.ends
.subckt harness iin
rsource iin return 10G
vreturn return 0 0.18
vprobe probe 0 0.05
rprobe probe 0 10Meg
.ends
vdd vdd 0 1.8
xdut vdd iin dut
xh iin harness
.control
set numdgt=10
op
print all > bench_op.txt
alter @i.xdut.ip[dc] = 2p
op
print all > bench_dead_op.txt
.endc
.end
