# encoding: utf-8
#==============================================================================
# oms_bias.rb            BIAS cell layout
#==============================================================================

require_relative "lib/rows"

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# um, as in cells/oms_bias.spice
BN_UNIT     = { w: 8.0,   l: 2.0, ng: 20 }    # BN1 unit and BN3
BP_UNIT     = { w: 31.36, l: 2.0, ng: 32 }    # BP1 unit and BP3
BN4         = { w: 19.2,  l: 0.6, ng: 48 }
BP4         = { w: 54.88, l: 0.5, ng: 56 }
NI          = { w: 0.8,   l: 0.6, ng: 2  }
PI          = { w: 1.96,  l: 0.5, ng: 2  }
BN2         = { w: 0.8,   l: 0.6, ng: 2  }
BN5         = { w: 8.0,   l: 0.6, ng: 20 }
BP2         = { w: 7.84,  l: 0.5, ng: 8  }
BP5         = { w: 0.98,  l: 0.5, ng: 1  }    # BP5, BP9 and BP10
BN8         = { w: 8.0,   l: 0.6, ng: 20 }    # BN8 and BN9
BP6         = { w: 3.92,  l: 0.5, ng: 4  }    # BP6 and BP7
BP8         = { w: 39.2,  l: 0.5, ng: 40 }
XCC         = { w: 6.0,   l: 50.0 }
UNITS       = 5       # BN1, BP1 and BN7 units
BN1_LOWER   = 3       # BN1 units in the lower NMOS lane, the rest above
BP1_LOWER   = 2       # BP1 units in the lower PMOS lane, the rest above
BN7_BESIDE  = 2       # BN7 units after BN1 in the upper NMOS lane
BN7_UPPER   = 2       # BN7 units in the buffer's upper NMOS lane, the rest below

# rppd string, bodies along x
R_WIDTH     = 1.0     # um
R1_LENGTH   = 20.0    # um
R2_LENGTH   = 10.0    # um
R3_LENGTH   = 10.0    # um
R4_LENGTH   = 20.0    # um
RZ_LENGTH   = 10.0    # um

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

# um; an HV PCell's Activ is ng finger pitches of L + 0.38 plus 0.30
FINGER_SPACE  = 0.38
ACTIV_EXTRA   = 0.30
RESISTOR_HEAD = 0.33            # centre of an rppd head from its end of the outline

# um, local y in a half unless noted
PIN_PITCH     = 0.48            # along x
PIN_OFFSET    = 0.24            # along x
STUB_LOW      = [0.25, 1.55]    # pin stub under the gap tracks
STUB_HIGH     = [2.35, 3.65]    # pin stub over a resistor
HEAD_STUB     = 1.35            # top of a pin stub on a resistor head
HEAD_VIA_LOW  = 0.90            # a pin's Via1 on a resistor head
HEAD_VIA_Y    = 1.50            # a wire's Via1 on a resistor head
FEED_Y        = 1.20            # Via2 of a pin stub on a resistor head
VIA_REACH     = VIA_SIZE / 2 + VIA_ENDCAP
STRIP_LENGTH  = Route.up(METAL_AREA / METAL_WIDTH)  # Mn.d, least length of a 0.20 um strip
SQUARE_PAD    = Route.up(Math.sqrt(METAL_AREA)) / 2  # Mn.d, half side of a square via pad

# um, XCC and the DRIVE island beside its bottom plate, as C1 of the LSBUF
ISLAND        = [1.0, 2.0]      # Metal5 under the TopVia1, along x and y
ISLAND_GAP    = 0.30            # island to the bottom plate
TOPVIA        = 0.42            # TV1.a
TOPVIA_RIM    = 0.42            # TV1.d, TopMetal1 around a TopVia1
TOPMETAL_LAP  = 1.0             # TopMetal1 of the island over that of XCC

# um, Metal4 tracks of the CNTR buffer along x, cell y. Apart from the
# stacks on the upper tracks, the buffer keeps its Metal3 under the lower
# PMOS drain bar and joins the halves on Metal2 and Metal4, so that the
# routed block finds Metal3 tracks clear along the cell around the VDD rail
# and at both edges.
ENABLE_TRACK  = 1.64            # EN to BP9 and BP10
DRIVE_TRACK   = 2.73            # DRIVE, and the Via3 and Via4 under the island
CNTR_TRACK    = 5.19
NBIAS1_TRACK  = 5.60

def activ_width(spec)
  spec[:ng] * (spec[:l] + FINGER_SPACE) + ACTIV_EXTRA
end

def grid_pin_x(x)
  PIN_OFFSET + ((x - PIN_OFFSET) / PIN_PITCH).round * PIN_PITCH
end

def centre(box)
  Route.nearest((box[0] + box[2]) / 2)
end

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

# devices in a lane from x on, one Activ space apart; returns them
def lane(canvas, type, half, x, specs)
  specs.map do |spec|
    dev = Rows.mos(canvas, type, x: x, half: half, **spec)
    unless (dev.act_right - dev.act_left - activ_width(spec)).abs < 1e-6
      raise "#{canvas.name}: #{type} #{spec} drew #{dev.act_right - dev.act_left} um of Activ, " \
            "not #{activ_width(spec)}"
    end
    x = Rows.after(dev)
    dev
  end
end

def place(canvas)
  a, b = :bottom, :top
  d = {}

  # lower half, PMOS
  row = lane(canvas, :pmos, a, PMOS_MARGIN, [PI, BP5] + [BP_UNIT] * BP1_LOWER + [BP_UNIT, BP4])
  d[:pi], d[:bp5], *d[:bp1a], d[:bp3], d[:bp4] = row

  # lower half, NMOS, ending under BP4
  specs = [BN_UNIT] * BN1_LOWER + [BN_UNIT, BN4]
  span  = specs.sum { |s| activ_width(s) } + DEVICE_SPACE * (specs.size - 1)
  row   = lane(canvas, :nmos, a, Route.nearest(d[:bp4].act_right - span), specs)
  *d[:bn1a], d[:bn3], d[:bn4] = row

  # upper half
  row = lane(canvas, :pmos, b, PMOS_MARGIN, [BP2] + [BP_UNIT] * (UNITS - BP1_LOWER))
  d[:bp2], *d[:bp1b] = row
  beside = UNITS - BN1_LOWER
  row = lane(canvas, :nmos, b, DEVICE_MARGIN, [NI, BN2] + [BN_UNIT] * (beside + BN7_BESIDE) + [BN5])
  d[:ni], d[:bn2], *units, d[:bn5] = row
  d[:bn1b], d[:bn7c] = units.first(beside), units.last(BN7_BESIDE)

  # R3 alone after BP4, R2 straight above it, and R4 and R1 before R2.
  # BP4 makes the lower PMOS lane the longer one, so only the short R3
  # follows it. The NWell band is cut back over the string, so that its
  # bodies lie on the substrate. BP4's own NWell still covers the left end
  # of R3's outline, short of its poly.
  outline = ->(length) { length + 2 * RESISTOR_END }
  r1_room = outline.(R1_LENGTH) + BLOCK_SPACE
  r4_room = outline.(R4_LENGTH) + BLOCK_SPACE
  r3_x    = [Route.up(d[:bp4].act_right + RESISTOR_PMOS),
             Route.up(d[:bp1b].last.act_right + RESISTOR_PMOS) + r4_room + r1_room].max
  string = lambda do |half, x, length|
    res = Rows.resistor(canvas, "rppd", x: x, y: RESISTOR_LOW, half: half, w: R_WIDTH, l: length,
                        along: :x, notched: true)
    heads = res.ends.map { |e| centre(e) - res.outline[0] }
    unless (res.outline[2] - res.outline[0] - length - 2 * RESISTOR_END).abs < 1e-6 &&
           (heads[0] - RESISTOR_HEAD).abs < 1e-6
      raise "#{canvas.name}: rppd of #{length} um drew outline #{res.outline} and heads #{res.ends}"
    end
    res
  end
  d[:r3] = string.(a, r3_x, R3_LENGTH)
  d[:r2] = string.(b, r3_x, R2_LENGTH)
  d[:r1] = string.(b, Route.nearest(r3_x - r1_room), R1_LENGTH)
  d[:r4] = string.(b, Route.nearest(r3_x - r1_room - r4_room), R4_LENGTH)
  place_buffer(canvas, d)
end

# CNTR buffer after the string. The lower NMOS lane holds the pair, BN6
# and the last BN7 unit, and the upper one the other BN7 units. RZ runs
# raised over BN9, one NW.a from the notch of R3, and BP7 and BP6 lie over
# the drain bars of BN9 and BN8, so that each drain pair takes one riser.
# BP10 and BP9 follow BP8, whose drain bar BP10 continues.
def place_buffer(canvas, d)
  a, b = :bottom, :top
  x     = Route.up(d[:r3].outline[2] + RESISTOR_SPACE)
  lower = UNITS - BN7_BESIDE - BN7_UPPER
  d[:bn9], d[:bn8], d[:bn6], *d[:bn7a] = lane(canvas, :nmos, a, x, [BN8, BN8, BN_UNIT] + [BN_UNIT] * lower)
  d[:bn7b] = lane(canvas, :nmos, b, x, [BN_UNIT] * BN7_UPPER)

  y = Route.nearest((RESISTOR_RAISED + RESISTOR_NOTCHED - R_WIDTH) / 2)
  d[:rz] = Rows.resistor(canvas, "rppd", x: Route.up(d[:r3].outline[2] + NWELL_WIDTH), y: y, half: a,
                         w: R_WIDTH, l: RZ_LENGTH, along: :x, raised: true)
  d[:bp7], = lane(canvas, :pmos, a, Route.up(d[:rz].outline[2] + RESISTOR_NWELL), [BP6])
  d[:bp6], d[:bp8], d[:bp10], d[:bp9] = lane(canvas, :pmos, a, Route.up(d[:bn8].act_left), [BP6, BP8, BP5, BP5])
  d
end

#------------------------------------------------------------------------------
# Lane wiring
#------------------------------------------------------------------------------

# mirror units: sources on the rail, drains on a bar over the lane and the
# gates on Metal1 bars joined from unit to unit, with no Metal2 track
def mirror_units(canvas, devs)
  bars = devs.map do |dev|
    Rows.sources_to_rail(canvas, dev)
    Rows.gate_bar(canvas, dev)
    { drain: Rows.drain_bar(canvas, dev) }
  end
  Rows.join_gate_bars(canvas, devs)
  bars
end

# Via1 on a mirror unit's gate bar over a finger at least a via's width
# from x, and a Metal2 piece from it to x and one via endcap beyond
def gate_tap(canvas, dev, x)
  centres = dev.gates.map { |g| Route.nearest((g[0] + g[1]) / 2) }
  finger  = centres.each_index.select { |k| (centres[k] - x).abs >= 2 * VIA_REACH - 1e-9 }
                   .min_by { |k| (centres[k] - x).abs }
  raise "#{canvas.name}: no finger of the unit at #{dev.act_left} to tap near x #{x}" if finger.nil?
  lo = [centres[finger], x - VIA_REACH].min
  hi = [centres[finger], x + VIA_REACH].max
  Rows.gate_track(canvas, dev, [lo, dev.act_left].max, [hi, dev.act_right].min, finger: finger)
end

# diode-connected mirror unit: Metal2 from the first drain column down the
# drain bar to a gate tap over the first finger
def diode_unit(canvas, dev)
  Rows.gate_track(canvas, dev, finger_centre(dev, 0), dev.drains.first + METAL_WIDTH / 2, finger: 0)
  Rows.diode(canvas, dev)
end

def finger_centre(dev, finger)
  Route.nearest((dev.gates[finger][0] + dev.gates[finger][1]) / 2)
end

# Via1 on a resistor head and a Metal2 strip from it of the metal's least
# area, towards the lane; returns the Via2 spot on the strip in cell
# coordinates
def head_strip(canvas, res, index, x)
  Rows.head_via(canvas, res, index, x, HEAD_VIA_LOW, upper: :y)
  strip = [HEAD_VIA_LOW - VIA_REACH, HEAD_VIA_LOW - VIA_REACH + STRIP_LENGTH]
  Route.vwire(canvas, :metal2, x, *strip, METAL_WIDTH, res.half)
  canvas.y(res.half, strip[1] - VIA_REACH)
end

def wire_lower(canvas, d)
  a = :bottom
  w = {}

  # PMOS: PI, BP5, BP1 units, BP3, BP4
  [:pi, :bp5].each { |k| w[k] = Rows.wire(canvas, d[k]) }
  *w[:bp1a], w[:bp3] = mirror_units(canvas, d[:bp1a] + [d[:bp3]])
  w[:bp4] = Rows.wire_split(canvas, d[:bp4])
  Rows.diode(canvas, d[:bp4], split: true)
  Rows.join_bars(canvas, a, PMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bp1a].map { |bars| bars[:drain] })

  # BP5 drain to the PBIAS1 gate bar over the first finger of BP1
  x = finger_centre(d[:bp1a][0], 0)
  Rows.gate_track(canvas, d[:bp1a][0], x, x, finger: 0)
  Route.hwire(canvas, :metal2, w[:bp5][:drain][2], x + METAL_WIDTH / 2, PMOS_DRAIN_Y,
              DRAIN_BAR_WIDTH, a)
  Route.vwire(canvas, :metal2, x, PMOS_GATE_Y, PMOS_DRAIN_Y, METAL_WIDTH, a)

  # PI drain to the EN track of BP5, clear of BP5's drain bar
  x = Route.nearest(d[:bp5].act_left + METAL_WIDTH)
  if w[:bp5][:drain][0] - (x + METAL_WIDTH / 2) < METAL_SPACE - 1e-9
    raise "#{canvas.name}: the EN link at x #{x} is too close to BP5's drain bar"
  end
  Route.hwire(canvas, :metal2, w[:pi][:drain][2], x + METAL_WIDTH / 2, PMOS_DRAIN_Y,
              DRAIN_BAR_WIDTH, a)
  Route.vwire(canvas, :metal2, x, PMOS_GATE_Y, PMOS_DRAIN_Y, METAL_WIDTH, a)

  # NMOS: BN1 units, BN3, BN4
  *w[:bn1a], w[:bn3] = mirror_units(canvas, d[:bn1a] + [d[:bn3]])
  d[:bn1a].each { |dev| diode_unit(canvas, dev) }
  w[:bn4] = Rows.wire_split(canvas, d[:bn4])
  Rows.diode(canvas, d[:bn4], split: true)
  Rows.join_bars(canvas, a, NMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bn1a].map { |bars| bars[:drain] })

  # CBIAS_P: BP4 gate and drains along the gap to the last drain column of
  # BN3, and down it to BN3's drain bar
  x = d[:bn3].drains.last
  if w[:bn4][:gate][0] - (x + METAL_WIDTH / 2) < METAL_SPACE - 1e-9
    raise "#{canvas.name}: the CBIAS_P link at x #{x} is too close to BN4's gate pad"
  end
  Route.hwire(canvas, :metal2, x - METAL_WIDTH / 2, finger_centre(d[:bp4], 0), PMOS_GATE_Y,
              GATE_TRACK_WIDTH, a)
  Route.vwire(canvas, :metal2, x, NMOS_DRAIN_Y, PMOS_GATE_Y, METAL_WIDTH, a)
  w
end

def wire_upper(canvas, d)
  b = :top
  w = {}

  # PMOS: BP2, BP1 units
  w[:bp2] = Rows.wire_split(canvas, d[:bp2])
  w[:bp1b] = mirror_units(canvas, d[:bp1b])
  Rows.join_bars(canvas, b, PMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bp1b].map { |bars| bars[:drain] })
  first, last = d[:bp1b].first, d[:bp1b].last

  # BP2 drain (PBIAS1) on to the gate bar over the first finger of BP1
  x = finger_centre(first, 0)
  Rows.gate_track(canvas, first, first.act_left, x, finger: 0)
  Route.hwire(canvas, :metal2, w[:bp2][:drain][2], first.act_left, PMOS_GATE_Y, GATE_TRACK_WIDTH, b)

  # BP2 source (PD1) to the first BP1 unit's drain bar
  x = first.drains.first
  Route.hwire(canvas, :metal2, w[:bp2][:source][2], x + METAL_WIDTH / 2, PMOS_OUTER_Y,
              OUTER_BAR_WIDTH, b)
  Route.vwire(canvas, :metal2, x, PMOS_DRAIN_Y, PMOS_OUTER_Y, METAL_WIDTH, b)

  # PBIAS1 from the last finger of BP1 over R4 to R1's low head
  finger = last.gates.size - 1
  Rows.gate_track(canvas, last, finger_centre(last, finger), last.act_right, finger: finger)
  x = centre(d[:r1].ends[0])
  Route.hwire(canvas, :metal2, last.act_right, x + METAL_WIDTH / 2, PMOS_GATE_Y, GATE_TRACK_WIDTH, b)
  Route.vwire(canvas, :metal2, x, HEAD_VIA_Y - VIA_REACH, PMOS_GATE_Y, METAL_WIDTH, b)
  Rows.head_via(canvas, d[:r1], 0, x, HEAD_VIA_Y, upper: nil)

  # NMOS: NI, BN2, BN1 units, BN7 units (CNTR), BN5
  [:ni, :bn2].each { |k| w[k] = Rows.wire(canvas, d[k]) }
  units = mirror_units(canvas, d[:bn1b] + d[:bn7c])
  w[:bn1b], w[:bn7c] = units.first(d[:bn1b].size), units.last(d[:bn7c].size)
  d[:bn1b].each { |dev| diode_unit(canvas, dev) }
  w[:bn5] = Rows.wire_split(canvas, d[:bn5])
  Route.hwire(canvas, :metal2, d[:ni].act_left, d[:bn2].act_right, NMOS_GATE_Y, GATE_TRACK_WIDTH, b)
  Rows.join_bars(canvas, b, NMOS_DRAIN_Y, DRAIN_BAR_WIDTH, ([w[:bn2]] + w[:bn1b]).map { |bars| bars[:drain] })
  Rows.join_bars(canvas, b, NMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bn7c].map { |bars| bars[:drain] })

  # BN5 source (NBIAS1) under the BN7 units to the last drain column of BN1
  Rows.source_to_drain(canvas, d[:bn5], w[:bn5][:source], d[:bn1b].last)

  # BIAS_EN_N: NI and BN2 gates up to the gate pad of BP2
  pad = w[:bp2][:gate]
  x   = centre(pad)
  Route.vwire(canvas, :metal2, x, NMOS_GATE_Y, pad[1] + METAL_WIDTH, METAL_WIDTH, b)

  # NSTR: BN5 drains along the empty lane to R4's low head
  x = centre(d[:r4].ends[0])
  Route.hwire(canvas, :metal2, w[:bn5][:drain][2], x, NMOS_GATE_Y, GATE_TRACK_WIDTH, b)
  Rows.head_via(canvas, d[:r4], 0, x, NMOS_GATE_Y, upper: :x)

  # PBIAS2: R1's high head to R2's low head
  bridge = [d[:r1].ends[1][0], [d[:r1].ends[1][1], d[:r2].ends[0][1]].max,
            d[:r2].ends[0][2], [d[:r1].ends[1][3], d[:r2].ends[0][3]].min]
  canvas.box(:metal1, *bridge, b)
  w[:bridge] = bridge
  w
end

def wire_buffer(canvas, d)
  a, b = :bottom, :top
  w = {}

  # lower NMOS: BN9 (DRIVE) and BN8 (MIRROR) on TAIL, BN6 and BN7
  w[:bn9] = Rows.wire_split(canvas, d[:bn9])
  w[:bn8] = Rows.wire_split(canvas, d[:bn8], pad: :last)
  Rows.join_bars(canvas, a, NMOS_OUTER_Y, OUTER_BAR_WIDTH, [w[:bn9][:source], w[:bn8][:source]])
  w[:bn6], *w[:bn7a] = mirror_units(canvas, [d[:bn6]] + d[:bn7a])
  Rows.join_bars(canvas, a, NMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bn7a].map { |bars| bars[:drain] })

  # TAIL: the pair's source bar on to the first drain column of BN6
  x = d[:bn6].drains.first
  Route.hwire(canvas, :metal2, w[:bn8][:source][2], x + METAL_WIDTH / 2, NMOS_OUTER_Y, OUTER_BAR_WIDTH, a)
  Route.vwire(canvas, :metal2, x, NMOS_OUTER_Y, NMOS_DRAIN_Y, METAL_WIDTH, a)

  # upper NMOS: BN7 units
  w[:bn7b] = mirror_units(canvas, d[:bn7b])
  Rows.join_bars(canvas, b, NMOS_DRAIN_Y, DRAIN_BAR_WIDTH, w[:bn7b].map { |bars| bars[:drain] })

  # PMOS: BP7 and the diode BP6 on one MIRROR track, BP8, and BP10 (CNTR)
  # and BP9 (DRIVE) on one EN track
  w[:bp7] = Rows.wire(canvas, d[:bp7])
  w[:bp6] = Rows.wire(canvas, d[:bp6])
  Rows.diode(canvas, d[:bp6])
  Route.hwire(canvas, :metal2, w[:bp7][:gate][2], w[:bp6][:gate][0], PMOS_GATE_Y, GATE_TRACK_WIDTH, a)
  [:bp8, :bp10, :bp9].each { |k| w[k] = Rows.wire(canvas, d[k]) }
  Rows.join_bars(canvas, a, PMOS_DRAIN_Y, DRAIN_BAR_WIDTH, [w[:bp8][:drain], w[:bp10][:drain]])
  Route.hwire(canvas, :metal2, w[:bp10][:gate][2], w[:bp9][:gate][0], PMOS_GATE_Y, GATE_TRACK_WIDTH, a)
  w
end

#------------------------------------------------------------------------------
# Compensation capacitor
#------------------------------------------------------------------------------

# XCC turned so that its length runs along x, centred on the cell as C1 of
# the LSBUF is, with a Metal5 island after its bottom plate (ZERO) that takes
# DRIVE up to the top plate through a TopVia1; the island's Via4 and Via3
# land on the DRIVE track at x_island
def capacitor(canvas, x_island)
  left      = Route.nearest(x_island - ISLAND[0] / 2)
  plate, tm = Rows.mim(canvas, "XCC", XCC, left - ISLAND_GAP)

  # island and TopMetal1 run out over it
  bottom = DRIVE_TRACK - ISLAND[0] / 2
  canvas.box(:metal5, left, bottom, left + ISLAND[0], bottom + ISLAND[1])
  top = bottom + ISLAND[1] - ISLAND[0] / 2
  t   = TOPVIA / 2
  canvas.box(:topvia1, x_island - t, top - t, x_island + t, top + t)
  canvas.box(:topmetal1, tm.right - TOPMETAL_LAP, tm.bottom, x_island + t + TOPVIA_RIM, tm.top)

  # Via4 and Via3 below the TopVia1, down to the DRIVE track
  Route.via(canvas, 4, x_island, DRIVE_TRACK, nil, lower: nil, upper: nil)
  Route.via(canvas, 3, x_island, DRIVE_TRACK, nil, lower: nil, upper: nil)
  reach = STRIP_LENGTH / 2
  side  = VIA_SIZE / 2 + VIA_RIM
  [:metal3, :metal4].each do |metal|
    canvas.box(metal, x_island - side, DRIVE_TRACK - reach, x_island + side, DRIVE_TRACK + reach)
  end
  { plate: plate, island: [left, left + ISLAND[0]], topmetal: [tm.left, x_island + t + TOPVIA_RIM] }
end

#------------------------------------------------------------------------------
# Cross wiring and pins
#------------------------------------------------------------------------------

# Via2 at each point and one Metal3 path through the points, cell coordinates
def metal3(canvas, points, vias)
  Route.path(canvas, :metal3, points)
  vias.each do |x, y, along|
    Route.via(canvas, 2, x, y, nil, lower: nil, upper: along)
  end
end

# Metal3 along y at x, at least the metal's least area and no higher than
# its top via, through Via2 on Metal2 at each landing y and a Via3 on to a
# Metal4 track at track, cell coordinates
def riser(canvas, x, landings, track = nil)
  ys = landings + [track].compact
  hi = ys.max + VIA_REACH
  Route.vwire(canvas, :metal3, x, [ys.min - VIA_REACH, hi - STRIP_LENGTH].min, hi, METAL_WIDTH)
  landings.each { |y| Route.via(canvas, 2, x, y, nil, lower: nil, upper: nil) }
  Route.via(canvas, 3, x, track, nil, lower: nil, upper: :x) if track
end

# pin stub of Metal2 along y at a grid x, cell coordinates
def stub(canvas, name, x, y1, y2)
  grid = grid_pin_x(x)
  raise "#{canvas.name}: #{name} pin at x #{x} is off the #{PIN_PITCH} um grid" if (grid - x).abs > 1e-6
  Route.pin(canvas, :metal2, name, x - METAL_WIDTH / 2, [y1, y2].min, x + METAL_WIDTH / 2, [y1, y2].max)
end

def cross(canvas, d, w)
  y = ->(half, value) { canvas.y(half, value) }
  a, b = :bottom, :top

  # EN: PI and NI drains, BP5 gate (lower half) and the BN5 gate pad, and
  # the enable track along the cell to the gate track of BP10 and BP9
  lo = [w[:pi][:drain][0], w[:ni][:drain][0]].max
  hi = [w[:pi][:drain][2], w[:ni][:drain][2]].min
  raise "#{canvas.name}: PI and NI drain bars do not overlap" if hi - lo < 2 * VIA_REACH
  x_en  = Route.nearest((lo + hi) / 2)
  en_lo = y.(a, PMOS_DRAIN_Y)
  en_hi = y.(b, NMOS_DRAIN_Y)
  trunk = y.(b, Route.nearest((w[:bn5][:gate][1] + w[:bn5][:gate][3]) / 2))
  metal3(canvas, [[x_en, ENABLE_TRACK], [x_en, en_hi]], [[x_en, en_lo, :y], [x_en, en_hi, :y]])
  Route.via(canvas, 3, x_en, trunk, nil, lower: nil, upper: :x)
  pad_x = centre(w[:bn5][:gate])
  Route.stack(canvas, pad_x, trunk, :metal2, :metal4)
  Route.hwire(canvas, :metal4, x_en, pad_x, trunk, METAL_WIDTH)
  x_pull = Route.nearest((d[:bp10].act_right + d[:bp9].act_left) / 2)
  Route.via(canvas, 3, x_en, ENABLE_TRACK, nil, lower: :y, upper: :x)
  riser(canvas, x_pull, [y.(a, PMOS_GATE_Y)], ENABLE_TRACK)
  Route.hwire(canvas, :metal4, x_en - VIA_REACH, x_pull + VIA_REACH, ENABLE_TRACK, METAL_WIDTH)

  # BIAS_EN_N: PI gate track (lower) to the NI gate track (upper), pin below
  x = grid_pin_x(w[:pi][:gate][2] - VIA_REACH - PIN_PITCH / 2)
  stub(canvas, "BIAS_EN_N", x, y.(a, STUB_LOW[0]), y.(a, STUB_LOW[1]))
  top = y.(a, STUB_LOW[1]) - VIA_REACH
  metal3(canvas, [[x, top], [x, y.(b, NMOS_GATE_Y)]],
         [[x, top, :y], [x, y.(a, PMOS_GATE_Y), :y], [x, y.(b, NMOS_GATE_Y), :y]])

  # PBIAS1: the two PMOS gate bars, pin below the lower one
  x = grid_pin_x(d[:bn1a][0].act_left - 4 * PIN_PITCH)
  gate_tap(canvas, d[:bp1a][0], x)
  gate_tap(canvas, d[:bp1b][0], x)
  stub(canvas, "PBIAS1", x, y.(a, STUB_LOW[0]), y.(a, STUB_LOW[1]))
  top = y.(a, STUB_LOW[1]) - VIA_REACH
  metal3(canvas, [[x, top], [x, y.(b, PMOS_GATE_Y)]],
         [[x, top, :y], [x, y.(a, PMOS_GATE_Y), :y], [x, y.(b, PMOS_GATE_Y), :y]])

  # NBIAS1: the two NMOS gate bars, pin beside the lower one
  x_pin = grid_pin_x(d[:bn1a][0].act_left - 2 * PIN_PITCH)
  x     = finger_centre(d[:bn1a][0], 0)
  gate_tap(canvas, d[:bn1b].find { |dev| dev.act_left < x && x < dev.act_right }, x)
  stub(canvas, "NBIAS1", x_pin, y.(a, STUB_LOW[0]), y.(a, STUB_LOW[1]))
  ya = y.(a, NMOS_GATE_Y)
  metal3(canvas, [[x_pin, ya], [x, ya], [x, y.(b, NMOS_GATE_Y)]],
         [[x_pin, ya, :x], [x, ya, :x], [x, y.(b, NMOS_GATE_Y), :y]])

  # PD1: the two BP1 drain bars, between two columns of the upper unit
  unit = d[:bp1b][0]
  x    = Route.nearest((unit.drains[10] + unit.sources[11]) / 2)
  metal3(canvas, [[x, y.(a, PMOS_DRAIN_Y)], [x, y.(b, PMOS_DRAIN_Y)]],
         [[x, y.(a, PMOS_DRAIN_Y), :y], [x, y.(b, PMOS_DRAIN_Y), :y]])

  # NBIAS2: pin on R3's low head, BN4's source bar on to it, and Metal3
  # across and up to R4's high head
  x  = grid_pin_x(centre(d[:r3].ends[0]))
  x4 = centre(d[:r4].ends[1])
  stub(canvas, "NBIAS2", x, y.(a, STUB_LOW[0]), y.(a, HEAD_STUB))
  Rows.head_via(canvas, d[:r3], 0, x, HEAD_VIA_LOW, upper: nil)
  Route.hwire(canvas, :metal2, w[:bn4][:source][2], x + METAL_WIDTH / 2, NMOS_OUTER_Y,
              OUTER_BAR_WIDTH, a)
  feed = head_strip(canvas, d[:r4], 1, x4)
  metal3(canvas, [[x, y.(a, FEED_Y)], [x4, y.(a, FEED_Y)], [x4, feed]],
         [[x, y.(a, FEED_Y), :x], [x4, feed, :y]])

  # CMID: R3's high head, Metal2 up to R2's high head above it, through
  # the empty lanes over the string, and across to the gate pad of BN9
  # over its gap track
  x   = centre(d[:r3].ends[1])
  pad = w[:bn9][:gate]
  [d[:r3], d[:r2]].each { |res| Rows.head_via(canvas, res, 1, x, HEAD_VIA_LOW, upper: nil) }
  Route.vwire(canvas, :metal2, x, y.(a, HEAD_VIA_LOW - VIA_REACH), y.(b, HEAD_VIA_LOW - VIA_REACH), METAL_WIDTH)
  Route.hwire(canvas, :metal2, x - METAL_WIDTH / 2, pad[2], pad[3] - GATE_TRACK_WIDTH / 2, GATE_TRACK_WIDTH, a)

  # PBIAS2: pin on the R1-R2 junction, BP4's source bar on and Metal3 up
  # to it
  bridge = w[:bridge]
  x = grid_pin_x(bridge[0] + VIA_REACH)
  x += PIN_PITCH if x - VIA_SIZE / 2 - VIA1_RIM < bridge[0] - 1e-9
  stub(canvas, "PBIAS2", x, y.(b, STUB_LOW[0]), y.(b, HEAD_STUB))
  Route.via(canvas, 1, x, HEAD_VIA_LOW, b, lower: :x, upper: nil)
  Route.hwire(canvas, :metal2, w[:bp4][:source][2], x + VIA_REACH, PMOS_OUTER_Y, OUTER_BAR_WIDTH, a)
  metal3(canvas, [[x, y.(a, PMOS_OUTER_Y)], [x, y.(b, FEED_Y)]],
         [[x, y.(a, PMOS_OUTER_Y), :y], [x, y.(b, FEED_Y), :y]])

  # CBIAS_N: BN4's drains to BP3's drain bar, Metal4 across to a stub over
  # R3; Metal3, because the CBIAS_P wire holds the gap in Metal2
  x_bn4 = d[:bn4].drains.first
  x_bp3 = d[:bp3].drains.last
  x_pin = grid_pin_x(centre(d[:r3].ends[0]) + 3 * PIN_PITCH)
  row   = y.(a, PMOS_DRAIN_Y)
  stub(canvas, "CBIAS_N", x_pin, y.(a, STUB_HIGH[0]), y.(a, STUB_HIGH[1]))
  metal3(canvas, [[x_bp3, row], [x_bn4, row], [x_bn4, y.(a, NMOS_GATE_Y)]],
         [[x_bp3, row, :x], [x_bn4, y.(a, NMOS_GATE_Y), :y]])
  Route.via(canvas, 3, x_bn4, row, nil, lower: :x, upper: :x)
  Route.hwire(canvas, :metal4, x_bn4, x_pin, row, METAL_WIDTH)
  Route.stack(canvas, x_pin, row, :metal2, :metal4)

  # CBIAS_P: Metal3 up from BP4's drain bar, Metal4 across to a stub over
  # R3; the bar ends too soon past the last drain column for a Via2 there
  x_bar = d[:bp4].drains[-2]
  x_pin = grid_pin_x(centre(d[:r3].ends[0]) + 5 * PIN_PITCH)
  row   = y.(a, STUB_HIGH[0] + 0.25)
  stub(canvas, "CBIAS_P", x_pin, y.(a, STUB_HIGH[0]), y.(a, STUB_HIGH[1]))
  metal3(canvas, [[x_bar, y.(a, PMOS_GATE_Y)], [x_bar, row]], [[x_bar, y.(a, PMOS_GATE_Y), :y]])
  Route.via(canvas, 3, x_bar, row, nil, lower: :y, upper: :x)
  Route.hwire(canvas, :metal4, x_bar, x_pin, row, METAL_WIDTH)
  Route.stack(canvas, x_pin, row, :metal2, :metal4)
end

# Metal2 along y from y1 to a stack of Via2 and Via3 on to a Metal4 track
# at y2, cell coordinates
def drop(canvas, x, y1, y2)
  Route.vwire(canvas, :metal2, x, y1, y2 + (y2 <=> y1) * VIA_REACH, METAL_WIDTH)
  Route.stack(canvas, x, y2, :metal2, :metal4)
end

# CNTR buffer nets, and the CNTR pin: Metal3 risers in the lower half, the
# Metal4 tracks, and Metal2 or Metal4 between the halves
def cross_buffer(canvas, d, w)
  y = ->(half, value) { canvas.y(half, value) }
  a, b = :bottom, :top
  on_bar = lambda do |bar, x, name|
    if x - VIA_REACH < bar[0] - 1e-9 || x + VIA_REACH > bar[2] + 1e-9
      raise "#{canvas.name}: the #{name} link at x #{x} leaves its Metal2 bar #{bar[0]}..#{bar[2]}"
    end
  end
  middle = ->(values) { values[values.size / 2] }
  head_y = ->(res, k) { y.(res.half, Route.nearest((res.ends[k][1] + res.ends[k][3]) / 2)) }

  # DRIVE: BN9 and BP7 drains on one riser, BP8's gate and BP9's drain,
  # all on the DRIVE track through XCC's island
  x_pair = d[:bp7].drains.last
  x_gate = finger_centre(d[:bp8], 1)
  x_pull = d[:bp9].drains.first
  on_bar.(w[:bn9][:drain], x_pair, "DRIVE")
  riser(canvas, x_pair, [y.(a, NMOS_GATE_Y), y.(a, PMOS_DRAIN_Y)], DRIVE_TRACK)
  riser(canvas, x_gate, [y.(a, PMOS_GATE_Y)], DRIVE_TRACK)
  riser(canvas, x_pull, [y.(a, PMOS_DRAIN_Y)], DRIVE_TRACK)
  Route.hwire(canvas, :metal4, x_pair - VIA_REACH, x_pull + VIA_REACH, DRIVE_TRACK, METAL_WIDTH)
  pad   = w[:bn8][:gate]
  x_pad = centre(pad)
  cap   = capacitor(canvas, Route.nearest((x_gate + x_pad) / 2))

  # MIRROR: BN8 and BP6 drains on one riser
  x = d[:bp6].drains.last
  on_bar.(w[:bn8][:drain], x, "MIRROR")
  riser(canvas, x, [y.(a, NMOS_GATE_Y), y.(a, PMOS_DRAIN_Y)])

  # ZERO: RZ's high head up to the bottom plate of XCC
  x = centre(d[:rz].ends[1])
  unless cap[:plate].left < x - SQUARE_PAD && x + SQUARE_PAD < cap[:plate].right
    raise "#{canvas.name}: RZ's high head at x #{x} is not under XCC #{cap[:plate]}"
  end
  Route.stack(canvas, x, head_y.(d[:rz], 1), :metal1, :metal5)

  # CNTR: a riser from BN8's gate pad to the drains of BP8 and BP10, which
  # go up on Metal2 to the CNTR track as the BN7 drain bars do, RZ's low
  # head on Metal4, and the pin beside RZ
  on_bar.(w[:bp8][:drain], x_pad, "CNTR")
  riser(canvas, x_pad, [y.(a, Route.nearest((pad[1] + pad[3]) / 2)), y.(a, PMOS_DRAIN_Y)])
  drop(canvas, middle.(d[:bp8].drains), y.(a, PMOS_DRAIN_Y), CNTR_TRACK)
  x      = centre(d[:rz].ends[0])
  y_head = head_y.(d[:rz], 0)
  Route.stack(canvas, x, y_head, :metal1, :metal4)
  Route.vwire(canvas, :metal4, x, y_head, CNTR_TRACK, METAL_WIDTH)
  x_lower  = middle.(d[:bn7a].last.drains)
  x_beside = middle.(d[:bn7c].first.drains)
  drop(canvas, x_lower, y.(a, NMOS_DRAIN_Y), CNTR_TRACK)
  drop(canvas, middle.(d[:bn7b].first.drains), y.(b, NMOS_DRAIN_Y), CNTR_TRACK)
  drop(canvas, x_beside, y.(b, NMOS_DRAIN_Y), CNTR_TRACK)
  x_pin = grid_pin_x(x + 3 * PIN_PITCH)
  stub(canvas, "CNTR", x_pin, y.(b, STUB_HIGH[0]), y.(b, STUB_HIGH[1]))
  Route.stack(canvas, x_pin, CNTR_TRACK, :metal2, :metal4)
  Route.hwire(canvas, :metal4, x_beside - VIA_REACH, x_lower + VIA_REACH, CNTR_TRACK, METAL_WIDTH)

  # NBIAS1: a gate tap on the last BN7 unit beside BN1, and one Metal2 link
  # between taps on BN6 and on the last upper BN7 unit
  unit  = d[:bn7c].last
  x_tap = finger_centre(unit, unit.gates.size / 2)
  gate_tap(canvas, unit, x_tap)
  drop(canvas, x_tap, y.(b, NMOS_GATE_Y), NBIAS1_TRACK)
  x = Route.nearest((d[:bn6].act_right + d[:bn7b].last.act_left) / 2)
  gate_tap(canvas, d[:bn6], x)
  gate_tap(canvas, d[:bn7b].last, x)
  Route.vwire(canvas, :metal2, x, y.(a, NMOS_GATE_Y), y.(b, NMOS_GATE_Y), METAL_WIDTH)
  Route.stack(canvas, x, NBIAS1_TRACK, :metal2, :metal4)
  Route.hwire(canvas, :metal4, x_tap - VIA_REACH, x + VIA_REACH, NBIAS1_TRACK, METAL_WIDTH)
  cap
end

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

# draws the cell and returns its right extent; report takes the devices
# and XCC of the last canvas drawn
def draw(canvas, report)
  d = place(canvas)
  w = wire_lower(canvas, d).merge(wire_upper(canvas, d)).merge(wire_buffer(canvas, d))
  cross(canvas, d, w)
  report.update(devices: d, xcc: cross_buffer(canvas, d, w))
  margins = { resistor: RESISTOR_MARGIN, notched: NOTCH_MARGIN }
  canvas.placed.map { |kind, _, _, right| right + margins.fetch(kind, PMOS_MARGIN) }.max
end

report = {}
canvas = Template.fit("oms_bias", 1000) { |trial| draw(trial, report) }
canvas.write

d, xcc = report[:devices], report[:xcc]
buffer = [d[:bn9], d[:bn7a].last, d[:bn7b].last]
puts format("oms_bias: %.2f um wide, %.1f um2", canvas.width, canvas.width * CELL_HEIGHT)
puts format("oms_bias: CNTR buffer x %.3f..%.3f, BN7 units beside BN1 x %.3f..%.3f",
            buffer.map(&:act_left).min, buffer.map(&:act_right).max, d[:bn7c].first.act_left, d[:bn7c].last.act_right)
puts format("oms_bias: XCC plate x %.3f..%.3f y %.3f..%.3f, TopMetal1 x %.3f..%.3f, island x %.3f..%.3f",
            xcc[:plate].left, xcc[:plate].right, xcc[:plate].bottom, xcc[:plate].top, *xcc[:topmetal], *xcc[:island])
