# encoding: utf-8
#==============================================================================
# mirror_units.rb        Mirror-matching test layouts and schematics
#==============================================================================

require_relative "../../layout/lib/rows"

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

# um, in the frame of one unit with its Activ from (0, 0) upwards
GATE_OFFSET     = 0.60     # gate contact centre above the Activ
SOURCE_OFFSET   = 0.60     # source bar centre below the Activ
BAR_WIDTH       = 0.26     # Metal1 gate and source bars
BAR_REACH       = 0.13     # bar end past the outer column or contact
BUS_WIDTH       = 0.40     # Metal1 gate bus and rail
BUS_CLEARANCE   = 0.60     # bus edge to the nearest unit
UNIT_SPACE      = 1.00     # between the outlines of two units
ROW_PITCH       = 12.0     # second row above the first
CANVAS_SITES    = 100      # the canvas width is only checked, never drawn

HALF_CUT        = CUT_SIZE / 2
HALF_VIA        = VIA_SIZE / 2
HALF_BAR        = BAR_WIDTH / 2
HALF_BUS        = BUS_WIDTH / 2

GROUPS = {
  nmos: { gate: "NBIAS1", rail: "VSS", model: "sg13_hv_nmos", pcell: "nmosHV" },
  pmos: { gate: "PBIAS1", rail: "VDD", model: "sg13_hv_pmos", pcell: "pmosHV" },
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

# A drawing holds boxes and labels in the unit's own frame until it is
# placed; terminals names the boxes that the row wiring reaches.
Drawing = Struct.new(:instances, :boxes, :labels, :terminals, :pcells)

def pcell_boxes(canvas, cell, key, trans)
  Rows.shapes_of(cell, canvas.layout, key).map { |b| b.transformed(trans) }
end

def unique_by_centre(boxes)
  boxes.uniq { |b| Route.nearest(b.center.x) }.sort_by { |b| b.center.x }
end

# one unit of ng fingers from one PCell, or from `pieces` single-finger
# PCells abutted on their shared diffusion, or `spread` apart on a wider one
# bridged with Activ; turned_over rotates the PCells by 180 degrees and
# takes the odd diffusions as sources; bar puts the source bar on Metal2,
# with a Via1 at the foot of each source strap
def unit(canvas, type, w:, l:, ng:, pieces: 1, spread: 0.0, turned_over: false, drain: nil, bar: false)
  per_piece = ng / pieces
  cell      = canvas.pcell(GROUPS[type][:pcell], { "w" => Rows.um(w / pieces), "l" => Rows.um(l),
                                                   "ng" => format("%d", per_piece) })
  activ     = Rows.shapes_of(cell, canvas.layout, :activ).reduce(:+)
  ends      = Rows.shapes_of(cell, canvas.layout, :metal1).map { |b| b.center.x }.minmax

  # the next piece's first column lands on this piece's last one
  pitch     = Route.nearest(ends[1] - ends[0] + spread)
  drawing   = Drawing.new([], [], [], {}, [])

  columns, gates, islands = [], [], []
  pieces.times do |k|
    place = RBA::DTrans.new(RBA::DVector.new(k * pitch - activ.left, -activ.bottom))
    if turned_over
      place = RBA::DTrans.new(RBA::DVector.new(k * pitch + activ.right, activ.top)) * RBA::DTrans::R180
    end
    drawing.instances << [cell, place]
    drawing.pcells    << cell.dbbox.transformed(place)
    islands << activ.transformed(place)
    columns += pcell_boxes(canvas, cell, :metal1, place)
    gates   += pcell_boxes(canvas, cell, :gatpoly, place)
  end
  islands.each_cons(2) do |left, right|
    next unless right.left > left.right
    drawing.boxes << [:activ, RBA::DBox.new(left.right, left.bottom, right.left, left.top)]
  end

  # diffusion k lies between gates k - 1 and k; sources on the even ones
  columns   = unique_by_centre(columns).map { |c| Route.nearest(c.center.x) }
  gates     = unique_by_centre(gates)
  diffusion = ->(x) { gates.count { |g| g.center.x < x } }
  unless gates.size == ng && columns.map(&diffusion).uniq.size == ng + 1
    raise "#{canvas.name}: #{type} unit drew #{columns.size} columns and #{gates.size} gates for #{ng} fingers"
  end
  height  = activ.height
  middle  = Route.nearest(height / 2)
  sources = columns.select { |x| diffusion.(x).even? != turned_over }
  drains  = columns - sources

  # gate heads, contacts and bar
  y = height + GATE_OFFSET
  gates.each do |g|
    xc = Route.nearest(g.center.x)
    drawing.boxes << [:gatpoly, RBA::DBox.new(g.left, height, g.right, y + HALF_CUT + POLY_CUT_RIM)]
    drawing.boxes << [:cont, RBA::DBox.new(xc - HALF_CUT, y - HALF_CUT, xc + HALF_CUT, y + HALF_CUT)]
  end
  heads = gates.map { |g| Route.nearest(g.center.x) }
  drawing.terminals[:gate] = RBA::DBox.new(heads.min - BAR_REACH, y - HALF_BAR, heads.max + BAR_REACH, y + HALF_BAR)

  # source straps and bar
  y = -SOURCE_OFFSET
  sources.each do |x|
    drawing.boxes << [:metal1, RBA::DBox.new(x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, middle)]
  end
  drawing.terminals[:source] = RBA::DBox.new(sources.min - BAR_REACH, y - HALF_BAR,
                                             sources.max + BAR_REACH, y + HALF_BAR)
  if bar
    pad = HALF_VIA + VIA1_RIM
    sources.each do |x|
      drawing.boxes << [:via1, RBA::DBox.new(x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)]
      drawing.boxes << [:metal1, RBA::DBox.new(x - pad, y - HALF_BAR, x + pad, y + HALF_BAR)]
    end
  end

  # drain labels, or a drain bar beside the source bar for a switch
  drains.each do |x|
    drawing.labels << [drain, RBA::DPoint.new(x, middle)] if drain
  end
  if drains.size == 1 && drain.nil?
    x = drains.first
    drawing.boxes << [:metal1, RBA::DBox.new(x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, middle)]
    drawing.terminals[:drain] = RBA::DBox.new(x - BAR_REACH, y - HALF_BAR, x + BAR_REACH, y + HALF_BAR)
  end
  drawing.terminals.each { |key, b| drawing.boxes << [key == :source && bar ? :metal2 : :metal1, b] }
  drawing
end

# unit frame to the top cell; returns the terminals and outline there
def place(canvas, drawing, trans)
  drawing.instances.each do |cell, inner|
    t = trans * inner
    canvas.instance(cell, t.disp.x, t.disp.y, nil, RBA::DTrans.new(t.rot, t.is_mirror?, RBA::DVector.new))
  end
  drawing.boxes.each do |key, box|
    b = box.transformed(trans)
    canvas.box(key, b.left, b.bottom, b.right, b.top)
  end
  drawing.labels.each do |string, point|
    p = trans * point
    canvas.text(:metal1, string, p.x, p.y)
  end
  terminals = drawing.terminals.transform_values { |b| b.transformed(trans) }
  pcells    = drawing.pcells.map { |b| b.transformed(trans) }
  [terminals, outline(drawing).transformed(trans), pcells]
end

def outline(drawing)
  (drawing.boxes.map(&:last) + drawing.pcells).reduce(:+)
end

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------

# A row is one group's units side by side, gates on a bus above them and
# sources on a rail below; a unit may instead take its source to a label
# of its own (source: "VX"), to the rail through a Metal2 bar and one Via1
# (source: :bar) or to a series switch drawn to its right (source:
# :switch, switch_source: "VSS", :bar or another label, switch_type:
# :nmos or :pmos).
def row(canvas, spec, y, names)
  type  = spec.fetch(:type)
  group = GROUPS.fetch(type)
  gate  = spec.fetch(:gate, group[:gate])
  rail  = group[:rail]
  x     = 0.0
  gate_taps, rail_taps, via_taps, outlines, pcells, lines = [], [], [], [], [], []

  spec.fetch(:units).each do |u|
    kind    = u.fetch(:type, type)
    number  = names[:unit] += 1
    drain   = "D#{number}"
    drawing = unit(canvas, kind, w: u[:w], l: u[:l], ng: u[:ng], pieces: u.fetch(:pieces, 1),
                   spread: u.fetch(:spread, 0.0), turned_over: u.fetch(:turned_over, false),
                   drain: drain, bar: u[:source] == :bar)
    turn    = u.fetch(:turn, 0) == 90 ? RBA::DTrans::R90 : RBA::DTrans::R0
    shape   = outline(drawing).transformed(turn)
    trans   = RBA::DTrans.new(RBA::DVector.new(Route.nearest(x - shape.left), y + u.fetch(:shift, 0.0))) * turn
    terminals, box, boxes = place(canvas, drawing, trans)
    x = box.right + UNIT_SPACE
    outlines << box
    pcells.concat(boxes) if kind == :pmos
    gate_taps << terminals[:gate]

    source = u.fetch(:source, rail)
    case source
    when rail
      rail_taps << terminals[:source]
    when :bar
      source = rail
      via_taps << terminals[:source]
    when :switch
      source = "S#{number}"
      other  = u.fetch(:switch_type, kind)
      far    = u.fetch(:switch_source, rail)
      switch = unit(canvas, other, w: u[:w] / u[:ng], l: u[:l], ng: 1, turned_over: true, bar: far == :bar)
      shape  = outline(switch)
      trans  = RBA::DTrans.new(RBA::DVector.new(Route.nearest(x - shape.left), y))
      inner, box, boxes = place(canvas, switch, trans)
      x = box.right + UNIT_SPACE
      outlines << box
      pcells.concat(boxes) if other == :pmos

      # unit source to the switch drain, switch gate on its own label
      s, d = terminals[:source], inner[:drain]
      canvas.box(:metal1, s.right - BAR_REACH, s.bottom, d.left + BAR_REACH, s.top)
      canvas.text(:metal1, "EN", inner[:gate].center.x, inner[:gate].center.y)
      if far == rail
        rail_taps << inner[:source]
      elsif far == :bar
        far = rail
        via_taps << inner[:source]
      else
        canvas.text(:metal1, far, inner[:source].center.x, inner[:source].center.y)
      end
      lines << [other, "S#{number}", "EN", far, u[:w] / u[:ng], u[:l], 1, nil]
    else
      canvas.text(:metal1, source, terminals[:source].center.x, terminals[:source].center.y)
    end
    lines << [kind, drain, gate, source, u[:w], u[:l], u[:ng], nil]
  end

  # gate bus above and rail below, each tap joined straight up or down
  span = outlines.reduce(:+)
  top  = span.top + BUS_CLEARANCE + HALF_BUS
  low  = span.bottom - BUS_CLEARANCE - HALF_BUS
  xs   = gate_taps.map { |t| Route.nearest(t.center.x) }
  canvas.box(:metal1, xs.min - HALF_BAR, top - HALF_BUS, xs.max + HALF_BAR, top + HALF_BUS)
  canvas.text(:metal1, gate, Route.nearest((xs.min + xs.max) / 2), top)
  gate_taps.each do |t|
    xc = Route.nearest(t.center.x)
    canvas.box(:metal1, xc - HALF_BAR, Route.nearest(t.center.y), xc + HALF_BAR, top)
  end
  unless rail_taps.empty? && via_taps.empty?
    canvas.box(:metal1, span.left, low - HALF_BUS, span.right, low + HALF_BUS)
    canvas.text(:metal1, rail, Route.nearest(span.center.x), low)
    rail_taps.each do |t|
      xc = Route.nearest(t.center.x)
      canvas.box(:metal1, xc - HALF_BAR, low, xc + HALF_BAR, Route.nearest(t.center.y))
    end
  end

  # a Metal2 bar down to one Via1 on the rail
  via_taps.each do |t|
    xc = Route.nearest(t.center.x)
    canvas.box(:metal2, xc - HALF_BAR, low - HALF_BAR, xc + HALF_BAR, Route.nearest(t.center.y))
    canvas.box(:via1, xc - HALF_VIA, low - HALF_VIA, xc + HALF_VIA, low + HALF_VIA)
  end

  # one NWell over the row, so that the PMOS bulk is one net
  unless pcells.empty?
    well = pcells.reduce(:+)
    canvas.box(:nwell, well.left, well.bottom, well.right, well.top)
  end

  # one device of m units in place of the row's devices
  count = spec[:schematic_units]
  if count
    first = lines.first
    lines = [[first[0], first[1], gate, rail, first[4], first[5], first[6], count]]
  end
  lines
end

#------------------------------------------------------------------------------
# Schematic
#------------------------------------------------------------------------------

def device_line(index, kind, drain, gate, source, w, l, ng, m)
  group = GROUPS.fetch(kind)
  line  = format("XM%-3d %-4s %-7s %-4s %-4s %-13s w=%s l=%s ng=%d",
                 index, drain, gate, source, group[:rail], group[:model], Rows.um(w), Rows.um(l), ng)
  m ? "#{line} m=#{m}" : line
end

def schematic(name, lines, continued)
  nets  = lines.flat_map { |k| [k[1], k[2], k[3], GROUPS[k[0]][:rail]] }.uniq
  text  = ["* #{name}.spice written by tests/cases/mirror_units.rb"]
  if continued
    text << ".subckt #{name} #{nets.first(2).join(' ')}"
    text << "+ #{nets.drop(2).join(' ')}"
  else
    text << ".subckt #{name} #{nets.join(' ')}"
  end
  lines.each_with_index do |k, i|
    line = device_line(i + 1, *k)
    if continued && i.zero?
      words = line.split(" ", 6)
      text << words.first(5).join(" ")
      text << "+ #{words.last}"
    else
      text << line
    end
  end
  text << ".ends #{name}"
  text.join("\n") + "\n"
end

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

W        = 2.0      # um, unit of two fingers
W_SINGLE = 1.0      # um, unit of one finger
L        = 2.0      # um

SPREAD   = 0.50     # um, wider shared drain of a unit of two pieces

PAIR     = { w: W, l: L, ng: 2 }
SINGLE   = { w: W_SINGLE, l: L, ng: 1 }
LONG     = SINGLE.merge(l: L + GRID)
FLIPPED  = SINGLE.merge(turned_over: true)
TRIPLE   = { w: W * 3 / 2, l: L, ng: 3 }

# A pair turned over has its source in the middle and a drain at each end.
SWAPPED  = PAIR.merge(turned_over: true)

# The wider unit grows downwards, so that every Activ top lines up and the
# extractor meets the units in the order in which they are drawn.
WIDE     = SINGLE.merge(w: W_SINGLE + GRID, shift: -GRID)

def nmos(units, **options) = { type: :nmos, units: units }.merge(options)
def pmos(units, **options) = { type: :pmos, units: units }.merge(options)

CASES = {
  # matched units
  "nmos_pass"          => [nmos([PAIR] * 4)],
  "pmos_pass"          => [pmos([PAIR] * 4)],
  "both_pass"          => [nmos([PAIR] * 3), pmos([PAIR] * 3)],
  "merged_pass"        => [nmos([PAIR, PAIR.merge(pieces: 2), PAIR, PAIR.merge(pieces: 2)])],
  "continued_pass"     => [nmos([PAIR] * 4, continued: true)],

  # one unit of another geometry
  "wide_first"         => [nmos([WIDE] + [SINGLE] * 3)],
  "wide_last"          => [nmos([SINGLE] * 3 + [WIDE])],
  "long_first"         => [nmos([LONG] + [SINGLE] * 3)],
  "long_last"          => [nmos([SINGLE] * 3 + [LONG])],
  "pmos_wide"          => [pmos([SINGLE] * 3 + [WIDE])],
  "spread_drain"       => [nmos([PAIR, PAIR, PAIR.merge(pieces: 2, spread: SPREAD), PAIR])],
  "turned"             => [nmos([PAIR, PAIR.merge(turn: 90), PAIR, PAIR])],
  "turned_over"        => [nmos([SINGLE, FLIPPED, SINGLE, SINGLE])],
  "tie_first"          => [nmos([WIDE, SINGLE])],
  "tie_last"           => [nmos([SINGLE, WIDE])],
  "tie_sides_first"    => [nmos([SINGLE] * 2 + [FLIPPED] * 2 + [WIDE])],
  "tie_sides_last"     => [nmos([FLIPPED] * 2 + [SINGLE] * 2 + [WIDE])],
  "triple_first"       => [nmos([TRIPLE] + [PAIR] * 3)],
  "triple_last"        => [nmos([PAIR] * 3 + [TRIPLE])],
  "swapped_first"      => [nmos([SWAPPED] + [PAIR] * 3)],
  "swapped_last"       => [nmos([PAIR] * 3 + [SWAPPED])],

  # sources
  "off_rail"           => [nmos([PAIR, PAIR, PAIR.merge(source: "VX"), PAIR])],
  "switched"           => [nmos([PAIR] * 3 + [PAIR.merge(source: :switch)])],
  "switched_off_rail"  => [nmos([PAIR] * 3 + [PAIR.merge(source: :switch, switch_source: "VX")])],
  "switch_wrong_kind"  => [nmos([PAIR] * 3 + [PAIR.merge(source: :switch, switch_type: :pmos)])],
  "pmos_switched"      => [pmos([PAIR] * 3 + [PAIR.merge(source: :switch)])],
  "bar_via"            => [nmos([PAIR] * 3 + [PAIR.merge(source: :bar)])],
  "pmos_bar_via"       => [pmos([PAIR.merge(source: :bar)] + [PAIR] * 3)],
  "switched_bar_via"   => [nmos([PAIR] * 3 + [PAIR.merge(source: :switch, switch_source: :bar)])],

  # counts, kinds and both groups
  "count_double"       => [nmos([PAIR] * 4, schematic_units: 8)],
  "count_half"         => [nmos([PAIR] * 4, schematic_units: 2)],
  "kind_mixed"         => [nmos([PAIR, PAIR, PAIR.merge(type: :pmos), PAIR])],
  "both_fail"          => [nmos([SINGLE] * 3 + [WIDE]), pmos([PAIR, PAIR.merge(source: "VX"), PAIR])],
  "no_group"           => [nmos([PAIR] * 2, gate: "BIAS")],
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

folder = $out or raise "mirror_units.rb: give the output folder with -rd out=DIR"
FileUtils.mkdir_p(folder)
ENV["OMS_GDS_DIR"] = folder

CASES.each do |name, rows|
  canvas = Canvas.new(name, CANVAS_SITES * SITE_WIDTH)
  names  = { unit: 0 }
  lines  = rows.each_with_index.flat_map { |spec, k| row(canvas, spec, k * ROW_PITCH, names) }
  canvas.write
  continued = rows.any? { |spec| spec[:continued] }
  File.write(File.join(folder, "#{name}.spice"), schematic(name, lines, continued))
end
