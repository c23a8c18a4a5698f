# Add-on deck of the rh hardening rules. rules/hardening_check.tcl runs it
# with every value of rules/hardening.tcl given by -rd, and with jobs, a list
# of "gds|cell|report" separated by semicolons, so that one KLayout start
# serves many cells. Each report has one line a violation, one line a rule
# and a last line "end".

def value(name)
  text = eval("$#{name}")
  if text.nil? || text.to_s.strip.empty?
    raise "hardening deck: no value for #{name}"
  end
  begin
    Float(text.to_s)
  rescue ArgumentError
    raise "hardening deck: #{name} '#{text}' is not a number"
  end
end

def text_value(name)
  text = eval("$#{name}")
  if text.nil? || text.to_s.strip.empty?
    raise "hardening deck: no value for #{name}"
  end
  text.to_s
end

def place(box)
  format("(%.3f, %.3f)", (box.left + box.right) / 2000.0, (box.bottom + box.top) / 2000.0)
end

def report(lines, failed, rule, cell, shapes, message)
  shapes.data.each do |polygon|
    lines << "#{rule} #{cell} at #{place(polygon.bbox)}: #{message}"
    failed[rule] = (failed[rule] || 0) + 1
  end
end

def report_pairs(lines, failed, rule, cell, pairs, message)
  pairs.data.each do |pair|
    lines << format("%s %s at %s: %s, %.3f um", rule, cell, place(pair.bbox), message, pair.distance / 1000.0)
    failed[rule] = (failed[rule] || 0) + 1
  end
end

def box_layer(left, bottom, right, top)
  layer = polygon_layer
  layer.data.insert(RBA::Box.new((left * 1000).round, (bottom * 1000).round,
                                 (right * 1000).round, (top * 1000).round))
  layer
end

jobs = text_value("jobs").split(";").map { |job| job.split("|") }
site = value("site")
tap_vss_height = value("tap_vss_min_height")
tap_vdd_height = value("tap_vdd_min_height")
contacts_per_site = value("contacts_per_site")
nmos_distance = value("nmos_distance")
pmos_distance = value("pmos_distance")
well_space = value("well_space")
endcap = value("endcap")
output_space = value("output_space")
sum_nets = text_value("sum_nets").split(",")
carry_nets = text_value("carry_nets").split(",")
rules = ["RH.TAP.1", "RH.TAP.2", "RH.TAP.3", "RH.TAP.4", "RH.NW.1", "RH.GAT.1", "RH.OUT.1"]

jobs.each do |gds, cell, report_path|
  if report_path.nil?
    raise "hardening deck: a job needs a GDS, a cell and a report"
  end
  source(gds, cell)
  flat
  lines = []
  failed = {}

  # layers of the kit
  activ = input(1, 0)
  gatpoly = input(5, 0)
  cont = input(6, 0)
  metal1 = input(8, 0)
  metal1_labels = labels(8, 25)
  via1 = input(19, 0)
  metal2 = input(10, 0)
  metal2_labels = labels(10, 25)
  nwell = input(31, 0)
  psd = input(14, 0)
  boundary = input(189, 4)

  # diffusion kinds
  substrate_tie = (activ - nwell) & psd
  well_tie = (activ & nwell) - psd
  nmos_activ = activ - nwell - psd
  pmos_activ = (activ & nwell) & psd

  if boundary.is_empty?
    raise "hardening deck: #{cell} in #{gds} has no cell boundary (189/4)"
  end
  frame = boundary.data.bbox
  left = frame.left / 1000.0
  right = frame.right / 1000.0
  bottom = frame.bottom / 1000.0
  top = frame.top / 1000.0

  # RH.TAP.1 and RH.TAP.2: a band under each rail, continuous and high enough
  bands = {}
  [["RH.TAP.1", substrate_tie, bottom, tap_vss_height, "substrate"],
   ["RH.TAP.2", well_tie, top, tap_vdd_height, "well"]].each do |rule, tie, rail, minimum, kind|
    line = box_layer(left, rail - 0.001, right, rail + 0.001)
    band = tie.interacting(line)
    bands[rule] = band
    report(lines, failed, rule, cell, line - tie, "the #{kind} tie band is not continuous under the rail")
    report_pairs(lines, failed, rule, cell, band.width(minimum, projection),
                 "the #{kind} tie band is less than #{minimum} um high")
  end

  # RH.TAP.3: a contact in each band in every site
  sites = ((right - left) / site).round
  [["RH.TAP.1", bottom, "substrate"], ["RH.TAP.2", top, "well"]].each do |band_rule, rail, kind|
    ties = (cont & bands[band_rule]).data
    (0...sites).each do |number|
      area = RBA::Box.new(((left + number * site) * 1000).round, ((rail - 1.0) * 1000).round,
                          ((left + (number + 1) * site) * 1000).round, ((rail + 1.0) * 1000).round)
      found = ties.each.count { |polygon| polygon.bbox.overlaps?(area) }
      if found < contacts_per_site
        lines << format("RH.TAP.3 %s at (%.3f, %.3f): site %d has %d contacts in the %s band, fewer than %d",
                        cell, left + (number + 0.5) * site, rail, number + 1, found, kind, contacts_per_site.round)
        failed["RH.TAP.3"] = (failed["RH.TAP.3"] || 0) + 1
      end
    end
  end

  # RH.TAP.4: every device Activ close to its band
  report(lines, failed, "RH.TAP.4", cell, nmos_activ - bands["RH.TAP.1"].sized(nmos_distance),
         "NMOS Activ lies more than #{nmos_distance} um from the substrate tie band")
  report(lines, failed, "RH.TAP.4", cell, pmos_activ - bands["RH.TAP.2"].sized(pmos_distance),
         "PMOS Activ lies more than #{pmos_distance} um from the well tie band")

  # RH.NW.1: NMOS Activ far from NWell
  report_pairs(lines, failed, "RH.NW.1", cell, nmos_activ.separation(nwell, well_space, euclidian),
               "NMOS Activ is less than #{well_space} um from NWell")

  # RH.GAT.1: rectangular gates, straight GatPoly across Activ with both endcaps
  gate = gatpoly & activ
  report(lines, failed, "RH.GAT.1", cell, gate.non_rectangles, "the gate is not a rectangle")
  ends = gate.edges.not(gatpoly.edges)
  report(lines, failed, "RH.GAT.1", cell, ends.extended_out(endcap) - gatpoly,
         "the GatPoly does not run straight #{endcap} um past Activ")

  # RH.OUT.1: sum and carry diffusions apart, nets named by their labels
  diffusion = activ - gatpoly
  wiring = netter
  wiring.connect(diffusion, cont)
  wiring.connect(gatpoly, cont)
  wiring.connect(cont, metal1)
  wiring.connect(metal1, metal1_labels)
  wiring.connect(metal1, via1)
  wiring.connect(via1, metal2)
  wiring.connect(metal2, metal2_labels)
  wiring.netlist
  extraction = wiring.l2n_data
  named = {}
  extraction.netlist.each_circuit do |circuit|
    circuit.each_net do |net|
      net.name.to_s.split(",").each { |name| named[name] = net }
    end
  end
  sum_present = sum_nets.select { |name| named.key?(name) }
  carry_present = carry_nets.select { |name| named.key?(name) }
  if sum_present.empty? || carry_present.empty?
    failed["RH.OUT.1"] = "not applicable: no #{sum_present.empty? ? "S-stage" : "CO-stage"} net"
  else
    stage = lambda do |names|
      region = polygon_layer
      names.each { |name| region.data.insert(extraction.shapes_of_net(named[name], diffusion.data, true)) }
      region
    end
    report_pairs(lines, failed, "RH.OUT.1", cell,
                 stage.call(sum_present).separation(stage.call(carry_present), output_space, euclidian),
                 "Activ of #{sum_present.join(" ")} lies less than #{output_space} um from Activ of #{carry_present.join(" ")}")
  end

  rules.each do |rule|
    state = failed[rule]
    if state.nil?
      lines << "#{rule} #{cell} pass"
    elsif state.is_a?(String)
      lines << "#{rule} #{cell} #{state}"
    else
      lines << "#{rule} #{cell} fail #{state}"
    end
  end
  lines << "end"
  File.open(report_path, "w") { |file| file.puts(lines) }
end
