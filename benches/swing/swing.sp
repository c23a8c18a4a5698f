* swing of the pass-driven nodes of rh_xor2_1, rh_mux2_1 and rh_fa_1

* input levels, as shares of the supply
.param level_a=0 level_b=0 level_ci=0

vdd vdd 0 {vdd}
va a 0 {vdd*level_a}
vb b 0 {vdd*level_b}
vci ci 0 {vdd*level_ci}

* cells
xxor2 a b xor2_x xor2_xn vdd 0 rh_xor2_1
xmux2 a b ci mux2_x vdd 0 rh_mux2_1
xfa a b ci fa_s fa_co vdd 0 rh_fa_1

.control
* probed nodes, each after the label of its cell
set probes = ( xor2 xxor2.xb xor2 xxor2.xnb mux2 xmux2.xb fa xfa.x fa xfa.xn fa xfa.gn fa xfa.pn fa xfa.sn fa xfa.con )

* ngspice reads > and < in a command as a redirection, so comparisons are
* written gt and lt.

* labels, all first, then each cell once
set labels = ( all )
let probe = 1
while probe lt $#probes
  set label = $probes[$&probe]
  set known = 0
  foreach seen $labels
    strcmp differs $seen $label
    if $differs eq 0
      set known = 1
    end
  end
  if $known eq 0
    set labels = ( $labels $label )
  end
  let probe = probe + 2
end

* The accumulators are made here, in the const plot, before the first op.
* A let in a later op's plot updates them in place, where a name first made
* in an op's plot would be left behind with that plot.
foreach label $labels
  let high_min_$label = 1e30
  let low_max_$label = -1e30
  let highs_$label = 0
  let lows_$label = 0
end

* the eight input vectors
foreach level_a 0 1
  foreach level_b 0 1
    foreach level_ci 0 1
      alterparam level_a = $level_a
      alterparam level_b = $level_b
      alterparam level_ci = $level_ci
      reset
      op
      let supply = v(vdd)

      * levels in percent of the supply, high above half of it
      let probe = 1
      while probe lt $#probes
        set label = $probes[$&probe]
        let probe = probe + 1
        set node = $probes[$&probe]
        let probe = probe + 1
        let share = 100 * v($node) / supply
        if share gt 50
          if share lt high_min_all
            set lowest_high = "$node at a=$level_a b=$level_b ci=$level_ci"
          end
          foreach scope all $label
            if share lt high_min_$scope
              let high_min_$scope = share
            end
            let highs_$scope = highs_$scope + 1
          end
        else
          if share gt low_max_all
            set highest_low = "$node at a=$level_a b=$level_b ci=$level_ci"
          end
          foreach scope all $label
            if share gt low_max_$scope
              let low_max_$scope = share
            end
            let lows_$scope = lows_$scope + 1
          end
        end
      end
    end
  end
end

* figures, over all nodes and then cell by cell
* A figure with no node on its side is left unprinted, so that its row
* fails for want of a value rather than pass on the sentinel. $prefix[1]
* ends the variable's name, where a bare $prefix would run on into the
* figure's name.
foreach label $labels
  strcmp differs $label all
  if $differs eq 0
    set prefix = ""
  else
    set prefix = "$label[1]_"
  end
  if highs_$label gt 0
    let figure = high_min_$label
    echo "$prefix[1]high_min_pct = $&figure"
  else
    echo "$prefix[1]high_min_pct: no node was high"
  end
  if lows_$label gt 0
    let figure = low_max_$label
    echo "$prefix[1]low_max_pct = $&figure"
  else
    echo "$prefix[1]low_max_pct: no node was low"
  end
end
if highs_all gt 0
  echo "lowest high level: $lowest_high"
end
if lows_all gt 0
  echo "highest low level: $highest_low"
end
.endc
.end
