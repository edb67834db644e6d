# encoding: utf-8
#==============================================================================
# mirror_matching.rb     Mirror-unit matching deck
#==============================================================================

require "fileutils"

#------------------------------------------------------------------------------
# Groups and rules
#------------------------------------------------------------------------------

GROUPS = {
  "NBIAS1" => { kind: "sg13_hv_nmos", rail: "VSS" },
  "PBIAS1" => { kind: "sg13_hv_pmos", rail: "VDD" },
}

RULES = {
  "identical"   => "units differ in W, L, finger count, finger pitch or diffusion",
  "direction"   => "units differ in gate direction",
  "source_side" => "units have their sources on different sides of the gates",
  "source_rail" => "unit source is neither on the rail nor on a series switch to it",
  "source_join" => "unit source reaches no rail piece by Metal1 alone, itself or through its switch",
  "rail_joined" => "unit rail piece is not joined by the block's drawn metal to the group's others",
  "kind"        => "device of another kind on the mirror gate",
  "count"       => "units found differ from the schematic's mirror devices",
}

KIT_DECK   = File.join(ENV.fetch("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "lvs", "sg13g2.lvs")
ACTIV      = [1, 0]
CONT       = [6, 0]
METAL1     = [8, 0]
LABEL      = [8, 25]    # Metal1 text, as the kit's deck reads it
MIM        = [36, 0]
TOPVIA1    = [125, 0]

# metals and the vias between them, bottom up
STACK = {
  "Metal1"    => METAL1,    "Via1"      => [19, 0],  "Metal2"    => [10, 0],
  "Via2"      => [29, 0],   "Metal3"    => [30, 0],  "Via3"      => [49, 0],
  "Metal4"    => [50, 0],   "Via4"      => [66, 0],  "Metal5"    => [67, 0],
  "TopVia1"   => TOPVIA1,   "TopMetal1" => [126, 0], "TopVia2"   => [133, 0],
  "TopMetal2" => [134, 0],
}
MOS_MODELS = /\Asg13_(hv|lv)_(nmos|pmos)\z/i
PASSIVES   = /\A(rppd|rhigh|rsil|cap_cmim)\z/i

class DeckError < StandardError; end

#------------------------------------------------------------------------------
# Schematic readers
#------------------------------------------------------------------------------

# ngspice drops comment lines before it joins continuations, and so does this
def spice_lines(path)
  lines = []
  File.readlines(path).each_with_index do |raw, index|
    line = raw.strip
    next if line.empty? || line.start_with?("*")
    if line.start_with?("+")
      raise DeckError, "#{path}:#{index + 1}: continuation with no line before it" if lines.empty?
      lines.last[1] << " " << line[1..]
    else
      lines << [index + 1, line.dup]
    end
  end
  lines
end

def integer_parameter(path, number, words, key)
  found = words.grep(/\A#{key}=/i)
  return 1 if found.empty?
  value = found.last.split("=", 2)[1]
  unless value =~ /\A[1-9][0-9]*\z/ && found.size == 1
    raise DeckError, "#{path}:#{number}: #{key} must be one whole number, found #{found.join(' ')}"
  end
  value.to_i
end

# every subcircuit of a SPICE file: its ports, and on each gate net the
# units (sum of m) and fingers (sum of m times ng) of its MOS devices
def read_spice(path, role = "schematic")
  raise DeckError, "#{role} #{path} does not exist" unless File.file?(path)
  circuits = {}
  current  = nil
  spice_lines(path).each do |number, line|
    words = line.split
    head  = words[0].downcase
    if head == ".subckt"
      raise DeckError, "#{path}:#{number}: .subckt inside .subckt #{current[:name]}" unless current.nil?
      raise DeckError, "#{path}:#{number}: .subckt without a name" if words.size < 2
      ports   = words[2..].reject { |w| w.include?("=") }.map(&:upcase)
      current = { name: words[1], ports: ports, units: Hash.new(0), fingers: Hash.new(0) }
    elsif head == ".ends"
      raise DeckError, "#{path}:#{number}: .ends outside a .subckt" if current.nil?
      raise DeckError, "#{path}:#{number}: .subckt #{current[:name]} given twice" if circuits.key?(current[:name])
      circuits[current[:name]] = current
      current = nil
    elsif head.start_with?("x")
      raise DeckError, "#{path}:#{number}: device outside a .subckt" if current.nil?
      nodes = words[1..].take_while { |w| !w.include?("=") }
      model = nodes.last
      if model =~ MOS_MODELS
        raise DeckError, "#{path}:#{number}: MOS device needs four terminals" unless nodes.size == 5
        m  = integer_parameter(path, number, words, "m")
        ng = integer_parameter(path, number, words, "ng")
        current[:units][nodes[1].upcase]   += m
        current[:fingers][nodes[1].upcase] += m * ng
      elsif model.nil? || model !~ PASSIVES
        raise DeckError, "#{path}:#{number}: unknown device model #{model.inspect}"
      end
    elsif head =~ /\A[cr]/ && words.size == 4
      raise DeckError, "#{path}:#{number}: parasitic outside a .subckt" if current.nil?
    else
      raise DeckError, "#{path}:#{number}: unparsed line: #{line}"
    end
  end
  raise DeckError, "#{path}: .subckt #{current[:name]} has no .ends" unless current.nil?
  raise DeckError, "#{path}: no .subckt" if circuits.empty?
  circuits
end

# the one subcircuit of a cell schematic
def spice_units(path)
  circuits = read_spice(path)
  raise DeckError, "#{path}: expected one .subckt, found #{circuits.size}" unless circuits.size == 1
  circuits.values.first
end

# units on each net of a structural Verilog block, from its cells' schematics
def verilog_units(path, cells)
  raise DeckError, "schematic #{path} does not exist" unless File.file?(path)
  text = File.read(path).gsub(%r{/\*.*?\*/}m, " ").gsub(%r{//[^\n]*}, " ")
  name  = nil
  ended = false
  units = Hash.new(0)
  text.split(";").map(&:strip).each do |statement|
    next if statement.empty?
    raise DeckError, "#{path}: text after endmodule: #{statement[0, 40]}" if ended

    if statement =~ /\Aendmodule\s*(.*)\z/m
      ended = true
      statement = Regexp.last_match(1).strip
      raise DeckError, "#{path}: text after endmodule: #{statement[0, 40]}" unless statement.empty?
    elsif statement =~ /\Amodule\s+(\w+)\s*\(([^)]*)\)\z/m
      raise DeckError, "#{path}: more than one module" unless name.nil?
      name = Regexp.last_match(1)
    elsif statement =~ /\A(input|output|inout|wire)\s+[\w\s,]+\z/m
      next
    elsif statement =~ /\A(\w+)\s+(\w+)\s*\((.*)\)\z/m
      cell, instance, body = Regexp.last_match(1), Regexp.last_match(2), Regexp.last_match(3)
      raise DeckError, "#{path}: instance #{instance} outside a module" if name.nil?
      pins = body.split(",").map(&:strip).map do |pin|
        match = pin.match(/\A\.(\w+)\s*\(\s*(\w+)\s*\)\z/)
        raise DeckError, "#{path}: instance #{instance}: unparsed connection #{pin[0, 40]}" if match.nil?
        [match[1].upcase, match[2].upcase]
      end.to_h
      schematic = spice_units(File.join(cells, "#{cell}.spice"))
      schematic[:units].each do |port, count|
        next unless schematic[:ports].include?(port)
        net = pins[port]
        raise DeckError, "#{path}: instance #{instance} leaves #{cell} port #{port} open" if net.nil?
        units[net] += count
      end
    else
      raise DeckError, "#{path}: unparsed statement: #{statement[0, 60]}"
    end
  end
  raise DeckError, "#{path}: no module" if name.nil?
  raise DeckError, "#{path}: module #{name} has no endmodule" unless ended
  { name: name, units: units }
end

def schematic_units(path, cells)
  path.end_with?(".v") ? verilog_units(path, cells) : spice_units(path)
end

#------------------------------------------------------------------------------
# Layout and extraction
#------------------------------------------------------------------------------

def read_layout(path)
  raise DeckError, "GDS #{path} does not exist" unless File.file?(path)
  layout = RBA::Layout.new
  begin
    layout.read(path)
  rescue StandardError => e
    raise DeckError, "GDS #{path} cannot be read: #{e.message.lines.first.strip}"
  end
  layout
end

def top_cell(layout, name)
  if name.nil? || name.empty?
    tops = layout.top_cells
    raise DeckError, "the GDS has #{tops.size} top cells; name one with -rd top=CELL" unless tops.size == 1
    return tops.first
  end
  cell = layout.cell(name)
  raise DeckError, "the GDS has no cell #{name}" if cell.nil?
  cell
end

# the kit's deck text with its include lines replaced by the files they name
def expand(path)
  raise DeckError, "kit LVS deck #{path} does not exist" unless File.file?(path)
  File.readlines(path).map do |line|
    match = line.match(/\A\s*#\s*%include\s+(\S+)/)
    match ? expand(File.expand_path(match[1], File.dirname(path))) : line
  end.join
end

# The kit's LVS deck runs as it is, flat, in net-only mode and without
# simplification, so every finger stays a device of its own; its log goes
# to the work folder, and its chatter off stdout.
def extract(gds, top, work)
  text = expand(KIT_DECK)
  $input          = gds
  $topcell        = top
  # never written here, but without them the kit's deck looks for a view
  $report         = File.join(work, "kit.lvsdb")
  $target_netlist = File.join(work, "kit_extracted.cir")
  $log            = File.join(work, "kit.log")
  $net_only       = "true"
  $no_simplify    = "true"
  $run_mode       = "flat"

  stdout = $stdout
  engine = LVS::LVSEngine.new
  begin
    File.open(File.join(work, "kit.out"), "w") do |out|
      $stdout = out
      engine.instance_eval(text, KIT_DECK)
    end
  rescue StandardError => e
    raise DeckError, "the kit's LVS extraction failed: #{e.message.lines.first.strip}"
  ensure
    $stdout = stdout
  end
  l2n = engine.l2n_data
  raise DeckError, "the kit's LVS extraction gave no netlist" if l2n.nil? || l2n.netlist.nil?
  l2n
end

#------------------------------------------------------------------------------
# Drawn rails
#------------------------------------------------------------------------------

# Rail pieces and their joins are found on the drawn metal of a flat copy
# of the layout. The kit's extraction cannot tell them apart, because it
# takes the substrate through every ptap and so makes one VSS of the
# outer rails, and a label never joins two pieces here.
class Rails
  def initialize(path, top)
    @layout = read_layout(path)
    cell    = @layout.cell(top)
    raise DeckError, "the GDS has no cell #{top}" if cell.nil?
    cell.flatten(-1, true)
    @cell  = cell
    @cont  = @layout.find_layer(*CONT)
    @label = @layout.find_layer(*LABEL)

    # Metal1 with its contacts, and the whole stack with its vias
    @local = extract([["Cont", CONT], ["Metal1", METAL1]])
    @stack = extract(STACK.to_a)
    @found = {}
  end

  # Metal1 pieces that carry a label of the rail, each with the stack net
  # that holds it
  def pieces(rail)
    @found[rail] ||= begin
      found = {}
      labels = @label.nil? ? [] : @cell.shapes(@label).each
      labels.each do |shape|
        next unless shape.is_text? && shape.text_string == rail
        piece = net_id(@local, "Metal1", shape.text_pos)
        found[piece] ||= net_id(@stack, "Metal1", shape.text_pos) unless piece.nil?
      end
      found
    end
  end

  # Metal1 pieces of the rail that the contacts in box stand on; nil when
  # the box holds no contact or one of them stands on no piece of the rail
  def joins(box, rail)
    return nil if @cont.nil?
    rails = pieces(rail)
    found = @cell.shapes(@cont).each_overlapping(box).map do |shape|
      net_id(@local, "Cont", shape.bbox.center)
    end
    return nil if found.empty? || found.any? { |piece| !rails.key?(piece) }
    found.uniq
  end

  def stack_net(rail, piece)
    pieces(rail).fetch(piece)
  end

  private

  def extract(layers)
    l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(@layout, @cell, []))
    regions = layers.to_h do |name, (layer, datatype)|
      index = @layout.find_layer(layer, datatype)
      [name, index.nil? ? l2n.make_layer(name) : l2n.make_layer(index, name)]
    end

    # a TopVia1 on the MIM reaches the capacitor's top plate, not Metal5
    mim = @layout.find_layer(*MIM)
    if regions.key?("TopVia1") && !mim.nil?
      regions["TopVia1"] -= l2n.make_layer(mim, "MIM")
      l2n.register(regions["TopVia1"], "TopVia1_off_MIM")
    end

    regions.each_value { |region| l2n.connect(region) }
    regions.values.each_cons(2) { |lower, upper| l2n.connect(lower, upper) }
    l2n.extract_netlist
    { l2n: l2n, regions: regions }
  end

  def net_id(extraction, layer, point)
    net = extraction[:l2n].probe_net(extraction[:regions].fetch(layer), point)
    net.nil? ? nil : net.cluster_id
  end
end

#------------------------------------------------------------------------------
# Fingers
#------------------------------------------------------------------------------

Finger = Struct.new(:group, :kind, :gate, :nets, :w, :l, :areas, :axis, :side, :joins)

# Terminal shapes are looked up once for each device abstract and moved by
# each device's own transformation, because the lookup is slow.
class Terminals
  def initialize(l2n)
    @l2n   = l2n
    @dbu   = l2n.internal_layout.dbu
    @cache = {}
  end

  def box(device, name)
    key = [device.device_abstract.cell_index, name]
    @cache[key] ||= begin
      ref   = device.terminal_ref(device.device_class.terminal_id(name))
      shape = @l2n.shapes_of_terminal(ref).values.map(&:bbox).reduce { |a, b| a + b }
      if shape.nil? || shape.empty?
        raise DeckError, "device #{device.expanded_name} has no #{name} geometry"
      end
      device.trans.inverted * shape.to_dtype(@dbu)
    end
    (device.trans * @cache[key]).to_itype(@dbu)
  end
end

# a net with no label is known by its number ($12), so that nets inside a
# cell can still be told apart
def net_name(device, name)
  net = device.net_for_terminal(device.device_class.terminal_id(name))
  net.nil? ? "" : net.expanded_name
end

def mos?(device)
  names = device.device_class.terminal_definitions.map(&:name)
  %w[S G D].all? { |name| names.include?(name) }
end

# MOS devices of the circuit by the nets on their source or drain
def channel_index(circuit)
  index = Hash.new { |hash, key| hash[key] = [] }
  circuit.each_device do |device|
    next unless mos?(device)
    sides = [net_name(device, "S"), net_name(device, "D")]
    sides.uniq.each { |net| index[net] << [device, sides] }
  end
  index
end

def switches(index, net, rail, kind)
  return [] if net.empty? || net == rail
  index[net].select do |device, sides|
    !GROUPS.key?(net_name(device, "G")) && device.device_class.name == kind && sides.sort == [net, rail].sort
  end.map(&:first)
end

# which of S and D is the source, and the series switches between it and
# the rail (none for a source on the rail); nil when neither side or both
def source_terminal(index, nets, group)
  rail = GROUPS[group][:rail]
  kind = GROUPS[group][:kind]
  direct = nets.map { |net| net == rail }
  return nil if direct.all?
  return [direct.index(true), []] if direct.any?
  switched = nets.map { |net| switches(index, net, rail, kind) }
  sides    = switched.each_index.reject { |k| switched[k].empty? }
  sides.size == 1 ? [sides.first, switched[sides.first]] : nil
end

# rail pieces under the finger's source contacts, or under the rail-side
# contacts of every switch it goes through; nil when any stands off them
def source_joins(rails, terminals, device, source, switched, rail)
  sides =
    if switched.empty?
      [[device, %w[S D][source]]]
    else
      switched.map { |switch| [switch, %w[S D].find { |name| net_name(switch, name) == rail }] }
    end
  found = sides.map { |owner, name| rails.joins(terminals.box(owner, name), rail) }
  found.any?(&:nil?) ? nil : found.flatten.uniq
end

def centre(box)
  [(box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0]
end

def fingers(l2n, circuit, rails)
  index     = channel_index(circuit)
  terminals = Terminals.new(l2n)
  found = []
  circuit.each_device do |device|
    next unless mos?(device)
    group = net_name(device, "G")
    next unless GROUPS.key?(group)

    boxes = %w[S D].map { |name| terminals.box(device, name) }
    nets  = %w[S D].map { |name| net_name(device, name) }
    areas = [%w[AS PS], %w[AD PD]].map do |area, perimeter|
      [(device.parameter(area) * 1e6).round, (device.parameter(perimeter) * 1e3).round]
    end
    source, switched = source_terminal(index, nets, group)
    rail   = GROUPS[group][:rail]
    joins  = source.nil? ? nil : source_joins(rails, terminals, device, source, switched, rail)
    order  = source.nil? ? [0, 1] : [source, 1 - source]
    s, d   = order.map { |k| centre(boxes[k]) }
    axis   = (s[0] - d[0]).abs >= (s[1] - d[1]).abs ? :x : :y
    k      = axis == :x ? 0 : 1
    found << Finger.new(group, device.device_class.name, terminals.box(device, "G"),
                        order.map { |i| nets[i] },
                        (device.parameter("W") * 1e3).round, (device.parameter("L") * 1e3).round,
                        order.map { |i| areas[i] }, axis, source.nil? ? nil : (s[k] <=> d[k]), joins)
  end
  found
end

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

Unit = Struct.new(:group, :box, :fingers)

# one unit for the fingers of one group on one island of Activ
def units(layout, cell, found)
  index  = layout.find_layer(*ACTIV)
  raise DeckError, "the GDS has no Activ (#{ACTIV.join('/')})" if index.nil?
  gates  = RBA::Region.new
  found.each { |finger| gates.insert(finger.gate) }
  activ  = RBA::Region.new(cell.begin_shapes_rec(index)).merged.interacting(gates)
  islands = activ.each.map { |polygon| [polygon, polygon.bbox] }

  grouped = Hash.new { |hash, key| hash[key] = [] }
  found.each do |finger|
    x, y  = centre(finger.gate).map(&:round)
    point = RBA::Point.new(x, y)
    k = islands.index { |polygon, box| box.contains?(point) && polygon.inside?(point) }
    raise DeckError, "a #{finger.group} gate at #{point} lies on no Activ island" if k.nil?
    grouped[[finger.group, k]] << finger
  end
  grouped.map do |(group, k), members|
    box = members.map(&:gate).reduce { |a, b| a + b }
    Unit.new(group, box, members)
  end.sort_by { |unit| [unit.group, unit.box.left, unit.box.bottom] }
end

# fingers in order along their current, each relative to the first
def signature(unit)
  ordered = unit.fingers.sort_by { |f| c = centre(f.gate); [c[0], c[1]] }
  origin  = centre(ordered.first.gate)
  ordered.map do |f|
    c = centre(f.gate)
    offset = (f.axis == :x ? c[0] - origin[0] : c[1] - origin[1]).round
    { geometry: [offset, f.w, f.l, f.areas], axis: f.axis, side: f.side }
  end
end

def differences(mine, reference)
  found = []
  if mine.size != reference.size || mine.zip(reference).any? { |a, b| a[:geometry] != b[:geometry] }
    found << "identical"
  end
  found << "direction"   if mine.size == reference.size && mine.zip(reference).any? { |a, b| a[:axis] != b[:axis] }
  found << "source_side" if mine.size == reference.size && mine.zip(reference).any? { |a, b| a[:side] != b[:side] }
  found
end

#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

Violation = Struct.new(:rule, :group, :box, :text)

def um_box(box, dbu)
  "(#{(box.left * dbu).round(3)}, #{(box.bottom * dbu).round(3)}; " \
    "#{(box.right * dbu).round(3)}, #{(box.top * dbu).round(3)})"
end

def check_group(group, members, dbu)
  found = []
  kind  = GROUPS[group][:kind]
  rail  = GROUPS[group][:rail]
  comparable = []

  members.each do |unit|
    where  = "unit at #{um_box(unit.box, dbu)}"
    others = unit.fingers.map(&:kind).uniq - [kind]
    unless others.empty?
      found << Violation.new("kind", group, unit.box, "#{where} holds #{others.join(', ')}, not #{kind}")
    end
    loose = unit.fingers.reject(&:side)
    if loose.empty?
      comparable << unit
    else
      nets = loose.flat_map(&:nets).uniq.join(", ")
      found << Violation.new("source_rail", group, unit.box,
                             "#{where} has #{loose.size} fingers on #{nets} with not one side alone " \
                             "on #{rail} or on a switch to it")
    end
    apart = unit.fingers.count { |finger| finger.side && finger.joins.nil? }
    next if apart.zero?
    found << Violation.new("source_join", group, unit.box,
                           "#{where} has #{apart} fingers whose sources reach no #{rail} rail piece " \
                           "by Metal1 alone, themselves or through their switch")
  end

  # the most common signature is the reference; a tie goes to the lesser
  # signature, so the result never depends on the order of drawing
  classes = comparable.group_by { |unit| signature(unit) }
  return found if classes.empty?
  reference = classes.keys.min_by { |key| [-classes[key].size, key.inspect] }
  model = classes[reference].first
  comparable.each do |unit|
    mine = signature(unit)
    next if mine == reference
    differences(mine, reference).each do |rule|
      found << Violation.new(rule, group, unit.box,
                             "unit at #{um_box(unit.box, dbu)} against the unit at #{um_box(model.box, dbu)}")
    end
  end
  found
end

# Each unit of the block stands on the rail pieces that its fingers join.
# The block's drawn metal must join them to the pieces of the most units,
# and a tie goes to the pieces of the unit furthest left, then lowest.
def check_rails(group, members, rails, dbu)
  rail   = GROUPS[group][:rail]
  placed = members.select { |unit| unit.fingers.all?(&:joins) }
  nets   = placed.map do |unit|
    unit.fingers.flat_map(&:joins).uniq.map { |piece| rails.stack_net(rail, piece) }.uniq
  end
  holders = Hash.new { |hash, key| hash[key] = [] }
  nets.each_with_index { |list, k| list.each { |net| holders[net] << k } }
  return [] if holders.size < 2

  # members come sorted by position, so the first holder of a net is the
  # unit furthest left
  reference = holders.keys.min_by { |net| [-holders[net].size, holders[net].first] }
  model     = placed[holders[reference].first]
  placed.each_index.reject { |k| nets[k] == [reference] }.map do |k|
    Violation.new("rail_joined", group, placed[k].box,
                  "unit at #{um_box(placed[k].box, dbu)} stands on a #{rail} rail piece that no drawn " \
                  "metal joins to that of the unit at #{um_box(model.box, dbu)}")
  end
end

def check_counts(all_units, expected)
  GROUPS.keys.map do |group|
    drawn = all_units.count { |unit| unit.group == group }
    wanted = expected.fetch(group, 0)
    next nil if drawn == wanted
    Violation.new("count", group, nil, "#{drawn} units drawn, #{wanted} in the schematic")
  end.compact
end

# Each cell of the netlist that sign-off simulates must hold, as the top cell
# or in each of its placements, as many fingers on each mirror gate as that
# netlist gives it, so that the layout judged here is the one signed off.
def check_netlist(path, layout, cell, found)
  activ = layout.find_layer(*ACTIV)
  found_violations = []
  read_spice(path, "sign-off netlist").each_value do |circuit|
    placements =
      if circuit[:name] == cell.name
        [nil]
      else
        cell.each_inst.select { |inst| inst.cell.name == circuit[:name] }
            .flat_map { |inst| inst.cell_inst.each_cplx_trans.map { |trans| [inst.cell, trans] } }
      end
    if placements.empty?
      raise DeckError, "the sign-off netlist's #{circuit[:name]} is not placed in #{cell.name}"
    end

    GROUPS.each_key do |group|
      wanted = circuit[:ports].include?(group) ? circuit[:fingers][group] : 0
      gates  = RBA::Region.new
      found.select { |finger| finger.group == group }.each { |finger| gates.insert(finger.gate) }
      placements.each do |child, trans|
        drawn, where =
          if child.nil?
            [gates.count, cell.name]
          else
            area = RBA::Region.new(child.begin_shapes_rec(activ)).transformed(trans)
            at   = [trans.disp.x, trans.disp.y].map { |v| (v * layout.dbu).round(3) }
            [gates.inside(area).count, "#{child.name} placed at (#{at.join(', ')})"]
          end
        next if drawn == wanted
        found_violations << Violation.new("count", group, nil,
                                          "#{where} has #{drawn} fingers, the sign-off netlist #{wanted}")
      end
    end
  end
  found_violations
end

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def write_report(path, top, violations, dbu)
  rdb = RBA::ReportDatabase.new("mirror_matching")
  rdb.top_cell_name = top
  cell = rdb.create_cell(top)
  categories = RULES.to_h { |rule, text| [rule, rdb.create_category(rule).tap { |c| c.description = text }] }
  violations.each do |v|
    item = rdb.create_item(cell.rdb_id, categories.fetch(v.rule).rdb_id)
    item.add_value(RBA::DBox.new(v.box.left * dbu, v.box.bottom * dbu, v.box.right * dbu, v.box.top * dbu)) if v.box
    item.add_value("#{v.group}: #{v.text}")
  end
  FileUtils.mkdir_p(File.dirname(path))
  rdb.save(path)
end

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main
  raise DeckError, "name the layout with -rd gds=PATH" if $gds.nil? || $gds.empty?
  raise DeckError, "name the schematic with -rd schematic=PATH" if $schematic.nil? || $schematic.empty?
  raise DeckError, "-rd netlist= names no file" if !$netlist.nil? && $netlist.empty?
  layout   = read_layout($gds)
  cell     = top_cell(layout, $top)
  top      = cell.name
  expected = schematic_units($schematic, $cells.nil? || $cells.empty? ? "cells" : $cells)
  if expected[:name] != top
    raise DeckError, "the schematic describes #{expected[:name]}, the GDS's top cell is #{top}"
  end

  work = [$work, ENV["SIGNOFF_DIR"]].find { |w| w && !w.empty? } || File.join("build", "mirror", top)
  FileUtils.mkdir_p(work)
  report = $report.nil? || $report.empty? ? File.join(work, "mirror_matching.lyrdb") : $report

  l2n = extract($gds, top, work)
  circuit = l2n.netlist.circuit_by_name(top)
  raise DeckError, "the extracted netlist has no circuit #{top}" if circuit.nil?

  rails = Rails.new($gds, top)
  found = fingers(l2n, circuit, rails)
  if found.empty?
    raise DeckError, "#{top} has no device with its gate on #{GROUPS.keys.join(' or ')}"
  end
  all_units  = units(layout, cell, found)
  block      = $schematic.end_with?(".v")
  violations = GROUPS.keys.flat_map do |group|
    members = all_units.select { |unit| unit.group == group }
    check_group(group, members, layout.dbu) + (block ? check_rails(group, members, rails, layout.dbu) : [])
  end
  violations += check_counts(all_units, expected[:units])
  violations += check_netlist($netlist, layout, cell, found) unless $netlist.nil?

  write_report(report, top, violations, layout.dbu)
  violations.each { |v| puts "violation #{v.rule} #{v.group}: #{v.text}" }
  GROUPS.each_key do |group|
    puts "units_#{group.downcase} = #{all_units.count { |unit| unit.group == group }}"
    puts "schematic_units_#{group.downcase} = #{expected[:units].fetch(group, 0)}"
    puts "fingers_#{group.downcase} = #{found.count { |finger| finger.group == group }}"
  end
  puts "mirror_violations = #{violations.size}"
end

begin
  main
rescue DeckError => e
  $stderr.puts "mirror_matching: #{e.message}"
  exit 1
rescue StandardError, ScriptError => e
  $stderr.puts "mirror_matching: crashed: #{e.class}: #{e.message}"
  $stderr.puts e.backtrace.first(5).join("\n")
  exit 1
end
