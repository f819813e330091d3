rodquad common-mode loops of the whole filter, each broken at its own CMC
* Run by python3 -m rodquad.cmloop, which puts the corner's models and the netlists with a
* Tian probe on every CMC in place of the filter's include.
.include ../spice/rq_filter.spice
.include tuning.inc
.param scale=1
.param itune={itune_nom*scale}
.param cload_pf=1

* SUPPLIES AND TUNING CURRENT
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}
Rtune itune 0 1g
Ctune itune 0 1p

* INPUT AT 0.9 V THROUGH THE SOURCE RESISTANCE
Vinp sinp 0 0.9
Vinn sinn 0 0.9
Rinp sinp inp 10k
Rinn sinn inn 10k

* FILTER AND LOAD
* The next stage is an ideal capacitor, so the load stays at the datasheet's 0.5 and 1.5 pF
* at every corner, where a MIM would move with the passives.
Xdut inp inn outp outn itune vdd 0 rq_filter
Cloadp outp 0 {cload_pf*1e-12}
Cloadn outn 0 {cload_pf*1e-12}

.control
set num_threads=1
foreach biquad bq1 bq2
  foreach net cmc1 cmc2
    save xdut.x{$biquad}.{$net}_gates v.xdut.x{$biquad}.vprobe_{$net}#branch
  end
end

let round = 0
while round < 2
  if round = 0
    set end = low
    alterparam scale = $&min_scale
  else
    set end = high
    alterparam scale = $&max_scale
  end
  foreach load 0.5 1.5
    alterparam cload_pf = $load
    reset

    * One probe at a time is excited. The others stay a short and an open, which closes
    * their loops.
    foreach biquad bq1 bq2
      foreach net cmc1 cmc2
        set stem = cmloop_{$end}_{$load}pf_{$biquad}_{$net}

        * VOLTAGE INJECTION
        alter v.xdut.x{$biquad}.vprobe_{$net} acmag=1
        ac dec 20 1 100meg
        let probe_v = v(xdut.x{$biquad}.{$net}_gates)
        let probe_i = i(v.xdut.x{$biquad}.vprobe_{$net})
        settype notype probe_v probe_i
        write {$stem}_v.raw probe_v probe_i
        alter v.xdut.x{$biquad}.vprobe_{$net} acmag=0

        * CURRENT INJECTION
        alter @i.xdut.x{$biquad}.iprobe_{$net}[acmag]=1
        ac dec 20 1 100meg
        let probe_v = v(xdut.x{$biquad}.{$net}_gates)
        let probe_i = i(v.xdut.x{$biquad}.vprobe_{$net})
        settype notype probe_v probe_i
        write {$stem}_i.raw probe_v probe_i
        alter @i.xdut.x{$biquad}.iprobe_{$net}[acmag]=0
      end
    end
  end
  let round = round + 1
end
.endc
.end
