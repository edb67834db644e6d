# encoding: utf-8
#==============================================================================
# rows.rb                HV device lanes and their wiring
#==============================================================================

require_relative "tech"
require_relative "template"
require_relative "route"

#------------------------------------------------------------------------------
# Lanes
#------------------------------------------------------------------------------

# local coordinates of the bottom half, um
NMOS_ACTIV_BOTTOM = 0.58     # pSD.j1 to the ptap pSD
NMOS_ACTIV_TOP    = 0.98     # NW.d1 to the NWell band
PMOS_ACTIV_BOTTOM = 2.22     # NW.c1 inside the NWell band
PMOS_ACTIV_TOP    = 3.20     # pSD.d1 to the ntap Activ
NMOS_GATE_Y       = 1.24     # Metal1 gate bar and Metal2 gate track
PMOS_GATE_Y       = 1.96     # Metal1 gate bar and Metal2 gate track
NMOS_DRAIN_Y      = 0.73     # Metal2 drain bar over the lane
PMOS_DRAIN_Y      = 3.05     # Metal2 drain bar over the lane
NMOS_OUTER_Y      = 0.21     # Metal2 source bar, 0.105 inside the cell edge
PMOS_OUTER_Y      = 3.49     # Metal2 source bar, Mn.b to its mirror
VIA_INSET         = 0.105    # Via1 centre from the Activ edge, V1.c
DRAIN_BAR_WIDTH   = 0.26     # Metal2
GATE_TRACK_WIDTH  = 0.20     # Metal2
OUTER_BAR_WIDTH   = 0.20     # Metal2
DEVICE_SPACE      = 0.21     # Act.b between the Activ of two devices
DEVICE_MARGIN     = 0.105    # NMOS Activ to the cell edge, half of Act.b
PMOS_MARGIN       = 0.335    # PMOS Activ to the cell edge, pSD 0.155 inside
PSD_MERGE_GAP     = 0.36     # PMOS Activ gap up to which the pSD merges
PSD_CLEAR_GAP     = 0.67     # PMOS Activ gap from which pSD.b holds
COLUMN_PAD_WIDTH  = 0.29     # Metal1 under a Via1, endcaps along x
STRAP_WIDTH       = 0.16     # Metal1 from a source column to its rail
SMALL_FINGER      = 0.30     # under it a finger must be a multiple of 10 nm
SPLIT_MIN_LENGTH  = 0.44     # Mn.b from the gate pad to the stubs beside it

# resistor bodies, local coordinates of the bottom half, um
RESISTOR_BOTTOM   = 1.10     # body along y, pSD.b and EXTB.c to the ptap pSD
RESISTOR_TOP      = 2.91     # body along y, M1.e to the VDD rail
RESISTOR_LOW      = 0.69     # body along x, EXTB.c to the ptap pSD
RESISTOR_HIGH     = 3.23     # body along x, Sal.d to the ntap Activ
BLOCK_SPACE       = 0.42     # Sal.b between resistor outlines
RESISTOR_MARGIN   = 0.21     # outline to the cell edge, half of Sal.b
RESISTOR_SPACE    = 0.42     # outline to NMOS Activ
RESISTOR_PMOS     = 0.49     # outline to PMOS Activ, EXTB.c past its pSD
RESISTOR_RIM      = 0.20     # rppd outline past the sides of the body
RESISTOR_END      = 0.61     # rppd outline past each end of the drawn length

# a resistor over an NMOS lane, along x, under a notch in the NWell band
RESISTOR_RAISED   = 1.79     # body bottom, Sal.d to the NMOS gate heads
RESISTOR_NOTCHED  = 2.81     # body top, its outline under the notch
NWELL_NOTCH_TOP   = 3.01     # NW.e1 to the ntap Activ
RESISTOR_NWELL    = 0.62     # outline to PMOS Activ, NW.c1 at the notch's side

# a resistor along x at RESISTOR_LOW, under a low notch in the NWell band
NWELL_NOTCH_LOW   = 1.89     # notch top, the outline top of a 1 um body
NWELL_WIDTH       = 0.62     # NW.a
NOTCH_MARGIN      = 0.31     # outline to the cell edge, half of NW.a

# wide metal, such as a MIM plate, from the cell edge
EDGE_WIDE         = 0.14     # Mn.e

# The gate bar sits 0.18 (M1.b) beyond the lane edge, so no column may be
# extended into the gap, and a lane holds one Metal2 bar at most. A device
# whose sources are on a net of their own is wired split: sources to a bar
# beyond the lane's outer edge and drains to a bar in the gap.
Device = Struct.new(:type, :half, :w, :l, :ng, :cell,
                    :act_left, :act_right, :act_bottom, :act_top,
                    :columns, :gates) do
  def nmos?   = type == :nmos
  def sources = columns.each_slice(2).map(&:first)
  def drains  = columns.drop(1).each_slice(2).map(&:first)
  def gate_y  = nmos? ? NMOS_GATE_Y : PMOS_GATE_Y
  def drain_y = nmos? ? NMOS_DRAIN_Y : PMOS_DRAIN_Y
  def outer_y = nmos? ? NMOS_OUTER_Y : PMOS_OUTER_Y
  def rail_y  = nmos? ? 0.0 : HALF_HEIGHT
  def inward  = nmos? ? 1 : -1

  # Via1 rows by the lane's outer (rail) and inner (gap) edges
  def outer_via_y = nmos? ? act_bottom + VIA_INSET : act_top - VIA_INSET
  def inner_via_y = nmos? ? act_top - VIA_INSET : act_bottom + VIA_INSET
end

Resistor = Struct.new(:kind, :half, :body, :outline, :ends)

# least gap in x between two placements in one half, um
PLACEMENT_SPACES = {
  [:nmos, :nmos]         => DEVICE_SPACE,
  [:pmos, :pmos]         => DEVICE_SPACE,
  [:resistor, :resistor] => BLOCK_SPACE,
  [:nmos, :resistor]     => RESISTOR_SPACE,
  [:pmos, :resistor]     => RESISTOR_PMOS,
  [:raised, :resistor]   => BLOCK_SPACE,
  [:raised, :raised]     => BLOCK_SPACE,
  [:pmos, :raised]       => RESISTOR_NWELL,
  [:nmos, :notched]      => RESISTOR_SPACE,
  [:notched, :notched]   => BLOCK_SPACE,
  [:notched, :pmos]      => RESISTOR_PMOS,
  [:notched, :raised]    => BLOCK_SPACE,
  [:notched, :resistor]  => BLOCK_SPACE,
}

module Rows
  module_function

  def um(value)
    format("%gu", value.round(4))
  end

  def shapes_of(cell, layout, key)
    layer, datatype = LAYERS.fetch(key)
    index = layout.find_layer(layer, datatype)
    return [] if index.nil?
    cell.shapes(index).each.select(&:is_box?).map(&:dbox)
  end

  # cmim turned so that its length runs along x, centred in the cell's
  # height, with the right edge of its bottom plate at x_right; returns the
  # bottom plate and the top plate's TopMetal1
  def mim(canvas, name, spec, x_right)
    cell  = canvas.pcell("cmim", { "w" => um(spec[:w]), "l" => um(spec[:l]) })
    turn  = RBA::DTrans::R90
    box   = cell.dbbox.transformed(turn)
    dx    = Route.nearest(x_right - box.right)
    dy    = Route.nearest(HALF_HEIGHT - (box.bottom + box.top) / 2)
    trans = RBA::DTrans.new(RBA::DVector.new(dx, dy)) * turn
    plate = cell.dbbox.transformed(trans)
    if plate.bottom < EDGE_WIDE - 1e-9 || plate.top > CELL_HEIGHT - EDGE_WIDE + 1e-9
      raise "#{canvas.name}: #{name} of w #{spec[:w]} um has a bottom plate #{plate.bottom}..#{plate.top}, " \
            "within #{EDGE_WIDE} um of the cell edge (Mn.e to a neighbour)"
    end
    canvas.instance(cell, dx, dy, nil, turn)
    [plate, shapes_of(cell, canvas.layout, :topmetal1).first.transformed(trans)]
  end

  def box_list(box)
    [box.left, box.bottom, box.right, box.top].map { |v| Route.nearest(v) }
  end

  # every placement is kept on the canvas, so that two devices in one
  # half that are too close raise before the kit's DRC would find them
  def claim(canvas, kind, half, left, right)
    canvas.placed.each do |other, other_half, x1, x2|
      next unless other_half == half
      gap  = [left - x2, x1 - right].max
      need = PLACEMENT_SPACES[[kind, other].sort]
      next if need.nil?
      if gap < need - 1e-9
        raise ArgumentError, "#{canvas.name}: #{kind} at #{left.round(3)}..#{right.round(3)} is #{gap.round(3)} um " \
                             "from a #{other}, under #{need} um"
      end
      if kind == :pmos && other == :pmos && gap > PSD_MERGE_GAP + 1e-9 && gap < PSD_CLEAR_GAP - 1e-9
        raise ArgumentError, "#{canvas.name}: pmos at #{left.round(3)}..#{right.round(3)} is #{gap.round(3)} um " \
                             "from a pmos, between #{PSD_MERGE_GAP} and #{PSD_CLEAR_GAP} um (pSD.b)"
      end
    end
    canvas.placed << [kind, half, left, right]
  end

  #----------------------------------------------------------------------------
  # Transistors
  #----------------------------------------------------------------------------

  def check_finger(canvas, name, w, ng)
    finger = w.to_f / ng
    limit  = name == "nmosHV" ? NMOS_ACTIV_TOP - NMOS_ACTIV_BOTTOM : PMOS_ACTIV_TOP - PMOS_ACTIV_BOTTOM
    step   = finger < SMALL_FINGER ? 0.01 : GRID
    if finger > limit + 1e-9
      raise ArgumentError, "#{canvas.name}: #{name} finger #{finger.round(4)} um exceeds the lane's #{limit} um"
    end
    if ((finger / step) - (finger / step).round).abs > 1e-6
      raise ArgumentError, "#{canvas.name}: #{name} finger #{finger.round(4)} um is no multiple of #{step} um"
    end
  end

  # x is the left edge of the device's Activ; a :top device is the mirror
  # of the same placement in the bottom half, never a rotation
  def mos(canvas, type, x:, half:, w:, l:, ng:)
    name = { nmos: "nmosHV", pmos: "pmosHV" }.fetch(type)
    check_finger(canvas, name, w, ng)
    cell = canvas.pcell(name, { "w" => um(w), "l" => um(l), "ng" => format("%d", ng) })

    activ  = shapes_of(cell, canvas.layout, :activ).reduce(:+)
    metal  = shapes_of(cell, canvas.layout, :metal1).sort_by(&:left)
    poly   = shapes_of(cell, canvas.layout, :gatpoly).sort_by(&:left)
    bottom = type == :nmos ? NMOS_ACTIV_BOTTOM : PMOS_ACTIV_TOP - activ.height
    margin = type == :nmos ? DEVICE_MARGIN : PMOS_MARGIN
    if x < margin - 1e-9 || x + activ.width > canvas.width - margin + 1e-9
      raise ArgumentError, "#{canvas.name}: #{name} at x #{x} is within #{margin} um of the cell edge"
    end
    claim(canvas, type, half, x, x + activ.width)
    dx = x - activ.left
    dy = bottom - activ.bottom
    canvas.instance(cell, dx, dy, half)

    columns = metal.map { |m| Route.nearest(m.center.x + dx) }
    gates   = poly.map { |p| [p.left + dx, p.right + dx, p.bottom + dy, p.top + dy] }
    unless columns.size == ng + 1 && gates.size == ng
      raise "#{canvas.name}: #{name} drew #{columns.size} columns and #{gates.size} gates for #{ng} fingers"
    end
    Device.new(type, half, w, l, ng, cell, x, x + activ.width, bottom, bottom + activ.height,
               columns, gates)
  end

  def nmos(canvas, **args) = mos(canvas, :nmos, **args)
  def pmos(canvas, **args) = mos(canvas, :pmos, **args)

  # left edge of the next device in a lane, one Activ space after dev
  def after(dev, space = DEVICE_SPACE)
    Route.up(dev.act_right + space)
  end

  #----------------------------------------------------------------------------
  # Transistor wiring
  #----------------------------------------------------------------------------

  # Metal1 straps from each source column to the device's rail
  def sources_to_rail(canvas, dev)
    columns_to_rail(canvas, dev, dev.sources)
  end

  # poly heads of every finger into the gap, a contact on each and one
  # Metal1 bar across them; returns the bar's local extent
  def gate_bar(canvas, dev)
    y    = dev.gate_y
    c    = CUT_SIZE / 2
    head = y + dev.inward * (c + POLY_CUT_RIM)
    dev.gates.each do |x1, x2, bottom, top|
      if dev.nmos?
        canvas.box(:gatpoly, x1, top, x2, head, dev.half)
      else
        canvas.box(:gatpoly, x1, head, x2, bottom, dev.half)
      end
      xc = (x1 + x2) / 2
      canvas.box(:cont, xc - c, y - c, xc + c, y + c, dev.half)
    end
    centres = dev.gates.map { |x1, x2, _, _| (x1 + x2) / 2 }
    bar = Route.area_box(:metal1, centres.min - c - METAL1_ENDCAP, y - c,
                         centres.max + c + METAL1_ENDCAP, y + c, dev.act_left, dev.act_right)
    canvas.box(:metal1, *bar, dev.half)
    bar
  end

  # Via1 from the gate bar over one finger, where the via's pad clears the
  # columns, and a Metal2 track along x; returns the track's local extent
  def gate_track(canvas, dev, x1 = dev.act_left, x2 = dev.act_right, finger: 0)
    gx1, gx2, _, _ = dev.gates.fetch(finger)
    xc = Route.nearest((gx1 + gx2) / 2)
    y  = dev.gate_y
    Route.via(canvas, 1, xc, y, dev.half, lower: :x, upper: nil)
    v  = VIA_SIZE / 2 + VIA_ENDCAP
    x1, x2 = [x1, x2, xc - v, xc + v].minmax
    track = Route.area_box(:metal2, x1, y - GATE_TRACK_WIDTH / 2, x2, y + GATE_TRACK_WIDTH / 2,
                           dev.act_left, dev.act_right)
    canvas.box(:metal2, *track, dev.half)
    track
  end

  # Metal1 across the gaps between the gate bars of devices side by side in
  # one lane, after gate_bar on each, so that the row needs no Metal2 track
  def join_gate_bars(canvas, devs)
    devs.each_cons(2) do |left, right|
      unless left.type == right.type && left.half == right.half && right.act_left > left.act_right
        raise ArgumentError, "#{canvas.name}: gate bars to join are not neighbours in one lane"
      end
      x1 = (left.gates.last[0] + left.gates.last[1]) / 2
      x2 = (right.gates.first[0] + right.gates.first[1]) / 2
      Route.hwire(canvas, :metal1, Route.nearest(x1), Route.nearest(x2), left.gate_y, CUT_SIZE, left.half)
    end
  end

  # Via1 from the gate bar over one finger and a Metal2 pad from it towards
  # the lane, clear of a drain bar in the gap; returns the pad
  def gate_pad(canvas, dev, finger = 0)
    gx1, gx2, _, _ = dev.gates.fetch(finger)
    xc   = Route.nearest((gx1 + gx2) / 2)
    y    = dev.gate_y
    Route.via(canvas, 1, xc, y, dev.half, lower: :x, upper: nil)
    far  = y + dev.inward * (VIA_SIZE / 2 + VIA_ENDCAP)
    near = far - dev.inward * Route.up(METAL_AREA / METAL_WIDTH)
    Route.vwire(canvas, :metal2, xc, near, far, METAL_WIDTH, dev.half)
    w = Route.up(METAL_WIDTH / 2)
    [xc - w, [near, far].min, xc + w, [near, far].max]
  end

  # Via1 on each column at via_y and one Metal2 bar across them at bar_y,
  # with a Metal2 stub from each via where the two differ; the bar stays
  # within lo..hi; returns its local extent
  def columns_to_bar(canvas, dev, columns, via_y, bar_y, width,
                     lo: dev.act_left, hi: dev.act_right)
    tall  = Route.up(METAL1_AREA / COLUMN_PAD_WIDTH)
    v     = VIA_SIZE / 2
    stubs = (via_y - bar_y).abs > 1e-9
    columns.each do |x|
      bottom = [dev.act_bottom, via_y - v - VIA1_RIM].min
      top    = [dev.act_top, via_y + v + VIA1_RIM].max
      if top - bottom < tall
        if dev.nmos? then bottom = top - tall else top = bottom + tall end
      end
      canvas.box(:metal1, x - COLUMN_PAD_WIDTH / 2, bottom, x + COLUMN_PAD_WIDTH / 2, top, dev.half)
      Route.via(canvas, 1, x, via_y, dev.half, lower: nil, upper: stubs ? :y : nil)
      Route.vwire(canvas, :metal2, x, via_y, bar_y, METAL_WIDTH, dev.half) if stubs
    end
    reach = stubs ? Route.up(METAL_WIDTH / 2) : v + VIA_ENDCAP
    bar = Route.area_box(:metal2, columns.min - reach, bar_y - width / 2,
                         columns.max + reach, bar_y + width / 2, lo, hi)
    canvas.box(:metal2, *bar, dev.half)
    bar
  end

  # drains on one Metal2 bar over the lane
  def drain_bar(canvas, dev)
    columns_to_bar(canvas, dev, dev.drains, dev.drain_y, dev.drain_y, DRAIN_BAR_WIDTH)
  end

  # the usual wiring of one device: sources on the rail, drains on a bar
  # over the lane and the gate on a track in the gap; returns the bars
  def wire(canvas, dev, gate: [dev.act_left, dev.act_right])
    sources_to_rail(canvas, dev)
    gate_bar(canvas, dev)
    { gate: gate_track(canvas, dev, *gate), drain: drain_bar(canvas, dev) }
  end

  # split wiring: sources on a bar beyond the lane's outer edge, drains on
  # a bar in the gap and the gate on a pad over the first finger, or over
  # the last one (pad: :last) so that the drain bar reaches the left edge
  def wire_split(canvas, dev, pad: :first)
    if dev.l < SPLIT_MIN_LENGTH - 1e-9
      raise ArgumentError, "#{canvas.name}: split wiring needs L of #{SPLIT_MIN_LENGTH} um or more"
    end
    gate_bar(canvas, dev)
    outer, inner = dev.sources, dev.drains
    case pad
    when :first
      gate  = gate_pad(canvas, dev, 0)
      lo, hi = gate[2] + METAL_SPACE, dev.act_right
    when :last
      # with an odd ng the last column lies beyond the pad, so the columns
      # swap roles; mirror units never take a pad on the last finger
      outer, inner = inner, outer if dev.ng.odd?
      gate  = gate_pad(canvas, dev, dev.ng - 1)
      lo, hi = dev.act_left, gate[0] - METAL_SPACE
    else
      raise ArgumentError, "gate pad position #{pad.inspect} is not :first or :last"
    end
    source = columns_to_bar(canvas, dev, outer, dev.outer_via_y, dev.outer_y, OUTER_BAR_WIDTH)
    drain  = columns_to_bar(canvas, dev, inner, dev.inner_via_y, dev.gate_y, GATE_TRACK_WIDTH, lo: lo, hi: hi)
    { gate: gate, source: source, drain: drain }
  end

  # Metal1 straps from the given columns (all of them by default, for a dummy
  # whose source and drain are both on the rail) to the device's rail
  def columns_to_rail(canvas, dev, columns = dev.columns)
    middle = Route.nearest((dev.act_bottom + dev.act_top) / 2)
    columns.each do |x|
      Route.vwire(canvas, :metal1, x, dev.rail_y, middle, STRAP_WIDTH, dev.half)
    end
  end

  # Metal1 from the gate bar's end over the first or last finger on to x in
  # the gap, beyond the device
  def extend_gate_bar(canvas, dev, x)
    finger = x < dev.act_left ? dev.gates.first : dev.gates.last
    xc = Route.nearest((finger[0] + finger[1]) / 2)
    Route.hwire(canvas, :metal1, xc, x, dev.gate_y, CUT_SIZE, dev.half)
  end

  # Via1 on a column strapped to the rail at local y, under a Metal2 pad
  # along x of the metal's least area; returns the pad's local extent
  def column_tap(canvas, dev, x, y)
    unless dev.columns.any? { |c| (c - x).abs < 1e-6 }
      raise ArgumentError, "#{canvas.name}: no column of the device at #{dev.act_left} lies at x #{x}"
    end
    Route.via(canvas, 1, x, y, dev.half, lower: :x, upper: nil)
    pad = Route.area_box(:metal2, x - VIA_SIZE / 2 - VIA_ENDCAP, y - METAL_WIDTH / 2,
                         x + VIA_SIZE / 2 + VIA_ENDCAP, y + METAL_WIDTH / 2)
    canvas.box(:metal2, *pad, dev.half)
    pad
  end

  # Metal2 joining the gate and the drains of a diode-connected device,
  # after wire or wire_split
  def diode(canvas, dev, split: false)
    if split
      gx1, gx2, _, _ = dev.gates.first
      Route.hwire(canvas, :metal2, Route.nearest((gx1 + gx2) / 2), dev.drains.first, dev.gate_y,
                  GATE_TRACK_WIDTH, dev.half)
    else
      Route.vwire(canvas, :metal2, dev.drains.first, dev.drain_y, dev.gate_y, METAL_WIDTH, dev.half)
    end
  end

  # Metal2 joining bars of one net end to end along a lane at local y
  def join_bars(canvas, half, y, width, bars)
    bars.each_cons(2) do |left, right|
      Route.hwire(canvas, :metal2, left[2], right[0], y, width, half)
    end
  end

  # a split device's source bar run left to the last drain column of its
  # neighbour and up or down that column to the neighbour's drain bar
  def source_to_drain(canvas, dev, source, neighbour)
    unless neighbour.type == dev.type && neighbour.half == dev.half && neighbour.act_right < dev.act_left
      raise ArgumentError, "#{canvas.name}: the drain bar to join is not the left neighbour's"
    end
    x = neighbour.drains.last
    Route.hwire(canvas, :metal2, x - METAL_WIDTH / 2, source[0], dev.outer_y, OUTER_BAR_WIDTH, dev.half)
    Route.vwire(canvas, :metal2, x, dev.outer_y, neighbour.drain_y, METAL_WIDTH, dev.half)
  end

  #----------------------------------------------------------------------------
  # Resistors
  #----------------------------------------------------------------------------

  # x is the left edge of the resistor's outline (its implants and blocks)
  # and y the bottom of its body, in local coordinates; along :y runs the
  # body up the half, along :x across it; ends lists the two Metal1 heads,
  # low end first. A raised resistor runs along x over an NMOS lane, whose
  # devices it does not claim against, and cuts the NWell band back over
  # its outline so that its body lies on the substrate. A notched one runs
  # along x at the band's lower edge and cuts the band back over its
  # outline up to NWELL_NOTCH_LOW.
  def resistor(canvas, kind, x:, y:, half:, w:, l:, along: :y, raised: false, notched: false)
    unless ["rppd", "rhigh"].include?(kind)
      raise ArgumentError, "#{canvas.name}: resistor kind #{kind.inspect} is not rppd or rhigh"
    end
    rotation = { y: RBA::DTrans::R0, x: RBA::DTrans::R90 }[along]
    raise ArgumentError, "resistor direction #{along.inspect} is not :x or :y" if rotation.nil?
    raise ArgumentError, "#{canvas.name}: a raised #{kind} runs along :x" if raised && along != :x
    raise ArgumentError, "#{canvas.name}: a notched #{kind} runs along :x" if notched && along != :x
    raise ArgumentError, "#{canvas.name}: a #{kind} is not both raised and notched" if raised && notched
    low, high = if raised then [RESISTOR_RAISED, RESISTOR_NOTCHED]
                elsif along == :y then [RESISTOR_BOTTOM, RESISTOR_TOP]
                else [RESISTOR_LOW, RESISTOR_HIGH]
                end
    span      = along == :y ? l : w
    if y < low - 1e-9 || y + span > high + 1e-9
      raise ArgumentError, "#{canvas.name}: #{kind} body #{y}..#{(y + span).round(3)} leaves #{low}..#{high}"
    end
    cell  = canvas.pcell(kind, { "w" => um(w), "l" => um(l), "b" => "0" })
    heads = shapes_of(cell, canvas.layout, :metal1)
    body  = shapes_of(cell, canvas.layout, :gatpoly).reduce(:+)
    raise "#{canvas.name}: #{kind} drew #{heads.size} heads" unless heads.size == 2

    # the body's cross section starts at 0 in either direction
    turned  = cell.dbbox.transformed(rotation)
    shift   = RBA::DVector.new(Route.nearest(x - turned.left), y)
    trans   = RBA::DTrans.new(shift) * rotation
    outline = box_list(cell.dbbox.transformed(trans))
    margin  = notched ? NOTCH_MARGIN : RESISTOR_MARGIN
    if outline[0] < margin - 1e-9 || outline[2] > canvas.width - margin + 1e-9
      raise ArgumentError, "#{canvas.name}: #{kind} at x #{x} is within #{margin} um of the cell edge"
    end
    if notched && outline[3] > NWELL_NOTCH_LOW + 1e-9
      raise ArgumentError, "#{canvas.name}: #{kind} outline top #{outline[3]} is above the notch at #{NWELL_NOTCH_LOW}"
    end
    claim(canvas, raised ? :raised : notched ? :notched : :resistor, half, outline[0], outline[2])
    canvas.instance(cell, shift.x, shift.y, half, rotation)
    canvas.clear(:nwell, outline[0], 0, outline[2], NWELL_NOTCH_TOP, half) if raised
    body_box = box_list(body.transformed(trans))
    if notched
      left, right = low_notch(canvas, half, outline)
      if left > body_box[0] + 1e-9 || right < body_box[2] - 1e-9
        raise ArgumentError, "#{canvas.name}: the NWell notch #{left}..#{right} leaves part of the #{kind} " \
                             "body #{body_box[0]}..#{body_box[2]} in the band"
      end
      canvas.clear(:nwell, left, 0, right, NWELL_NOTCH_LOW, half)
    end

    ends = heads.map { |h| box_list(h.transformed(trans)) }.sort_by { |b| [b[0], b[1]] }
    Resistor.new(kind, half, body_box, outline, ends)
  end

  # x extent of the low notch over an outline. It takes the gap to a
  # notched neighbour closer than NW.a, so that no narrow NWell is left
  # between them, and stops NW.c1 short of a PMOS lane beside it, whose
  # NWell then covers the end of the outline but not the body.
  def low_notch(canvas, half, outline)
    left, right = outline[0], outline[2]
    canvas.placed.each do |other, other_half, x1, x2|
      next unless other_half == half
      case other
      when :notched
        left  = x2 if x2 < left && left - x2 < NWELL_WIDTH - 1e-9
        right = x1 if x1 > right && x1 - right < NWELL_WIDTH - 1e-9
      when :pmos
        left  = [left, x2 + RESISTOR_NWELL].max if x2 < outline[0]
        right = [right, x1 - RESISTOR_NWELL].min if x1 > outline[2]
      end
    end
    [left, right]
  end

  # Via1 on one Metal1 head of a resistor at (x, y), local coordinates; the
  # via's Metal1 pad must overlap the head, so the via may sit off its centre
  def head_via(canvas, res, index, x, y, upper: :y)
    unless [0, 1].include?(index)
      raise ArgumentError, "#{canvas.name}: a #{res.kind} has heads 0 and 1, not #{index.inspect}"
    end
    x1, y1, x2, y2 = res.ends[index]
    c = VIA_SIZE / 2 + VIA_ENDCAP
    r = VIA_SIZE / 2 + VIA1_RIM
    if x + c < x1 + 1e-9 || x - c > x2 - 1e-9 || y - r < y1 - 1e-9 || y + r > y2 + 1e-9
      raise ArgumentError, "#{canvas.name}: Via1 at (#{x}, #{y}) does not reach the #{res.kind} head " \
                           "#{x1}..#{x2} by #{y1}..#{y2}"
    end
    Route.via(canvas, 1, x, y, res.half, lower: :x, upper: upper)
  end

  # left edge of the next resistor's outline, one block space after res
  def after_resistor(res, space = BLOCK_SPACE)
    Route.up(res.outline[2] + space)
  end
end
