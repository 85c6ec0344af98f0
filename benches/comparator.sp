* mx2_comparator offset bench: trip point by binary search from the operating point

* Feed the supply, bias and power-down
vdd vdd 0 {vdd}
vpd pd 0 0
ibias ibias 0 10u

* Strobe on PHI1E falling every 200 ns, first at the lead of 94 ns
* PHI1E starts high, so the operating point lies in the latch's reset.
.param lead=94n
vphi1e phi1e 0 pulse({vdd} 0 {lead-0.25n} 0.5n 0.5n 105.5n 200n)

* Drive the input around VCM through 1 Ohm
.param vfirst=0 vsecond=0 rsource=1
vsp sp 0 pulse({1.5+vfirst/2} {1.5+vsecond/2} {lead+105.5n} 1n 1n 1u 2u)
vsn sn 0 pulse({1.5-vfirst/2} {1.5-vsecond/2} {lead+105.5n} 1n 1n 1u 2u)
rsp sp inp {rsource}
rsn sn inn {rsource}

* Load D and DB as two gate inputs of the reference gating do
cd d 0 20f
cdb db 0 20f

xdut inp inn phi1e d db pd ibias vdd 0 mx2_comparator

.control
set num_threads=1

* Find the trip point by halving a bracket of +-16 mV, one period from the operating point per try
* A try counts only where D and DB both lie within 10% of a rail 14 ns after the strobe.
set lo = -0.016
set hi = 0.016
set try = $lo
set want = 0
repeat 13
  alterparam vfirst = $try
  alterparam vsecond = $try
  reset
  tran 0.1n 110n
  let high = 0
  let low = 0
  meas tran supply find v(vdd) at=1n
  meas tran dnow find v(d) at=108n
  meas tran dbnow find v(db) at=108n
  let high = (dnow gt 0.9*supply) and (dbnow lt 0.1*supply)
  let low = (dnow lt 0.1*supply) and (dbnow gt 0.9*supply)
  if (high eq 0) and (low eq 0)
    echo "Error: the comparator gave no decision at an input of $try V"
    quit
  end

  * Hold the two ends of the bracket to their decisions, then halve it
  if $want eq 0
    if high eq 1
      echo "Error: the trip point lies below the -16 mV end of the search"
      quit
    end
    set want = 1
    set try = $hi
  else
    if $want eq 1
      if low eq 1
        echo "Error: the trip point lies above the +16 mV end of the search"
        quit
      end
      set want = 2
    else
      if high eq 1
        set hi = $try
      else
        set lo = $try
      end
    end
    let next = ($lo + $hi)/2
    set try = "$&next"
  end
end
let trip = ($lo + $hi)/2
let offset_mv = trip*1000
print offset_mv
.endc
