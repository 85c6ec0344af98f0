* Behavioural mx2_comparator whose trip point follows its last decision

.subckt mx2_comparator INP INN PHI1E D DB PD IBIAS VDD VSS
.param trip_first = 0 trip_low = 0 trip_high = 0 rise_product = 1p fall_product = 0.6p forget = 1

* Compare the input with the first trip point up to 100 ns, and then with the trip point that the
* last decision sets
bover over VSS v = v(inp, inn) - (time < 100n ? trip_first : (v(d, vss) > v(vdd, vss)/2 ? trip_high : trip_low))

* Track the overdrive while PHI1E is high and hold it from the strobe
strack tracked over phi1e VSS latch
ctrack tracked VSS 1p

* Pass the decision on at the strobe to a hold that lasts until the next strobe
* The hold leaks toward half the supply with the time constant forget while PHI1E is high.
bpass passed VSS v = v(tracked) > 0 ? v(vdd, vss) : 0
shold held passed VSS phi1e strobe
chold held VSS 1p
bhalf half VSS v = v(vdd, vss)/2
rforget held half {forget/1p}

* Move D toward the held decision with a time constant of the product over the overdrive, from 0.1 ns
* to 3 ns, so a decision near the trip point still settles within 14 ns
bmove VSS slow i = (v(held) - v(slow))*1p/min(max((v(tracked) > 0 ? rise_product : fall_product)/max(abs(v(tracked)), 1e-12), 0.1n), 3n)
cslow slow VSS 1p
bd d VSS v = v(slow)
bdb db VSS v = v(vdd, vss) - v(slow)
.model latch sw vt=1.5 vh=0.1 ron=1 roff=1e15
.model strobe sw vt=-1.5 vh=0.1 ron=1 roff=1e15
.ends
