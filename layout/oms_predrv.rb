# encoding: utf-8
#==============================================================================
# oms_predrv.rb          PREDRV cell layout
#==============================================================================

require_relative "lib/rows"

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# um, as in cells/oms_predrv.spice
N_GATE   = { w: 0.4,  l: 0.6, ng: 1 }
P_GATE   = { w: 0.98, l: 0.5, ng: 1 }
N_DRIVER = { w: 1.2,  l: 0.6, ng: 3 }
P_DRIVER = { w: 2.94, l: 0.5, ng: 3 }

# slots from the left, each an NMOS under a PMOS; the OE inverter sits in
# the lower half only, and its slot holds the OE_N pin in the upper half
SLOTS = [
  [:inv_oe, N_GATE,   P_GATE],
  [:drv_p,  N_DRIVER, P_DRIVER],
  [:oe,     N_GATE,   P_GATE],
  [:dat_a,  N_GATE,   P_GATE],
  [:dat_o,  N_GATE,   P_GATE],
  [:oe_n,   N_GATE,   P_GATE],
  [:drv_n,  N_DRIVER, P_DRIVER],
]

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

# um, local y of the bottom half unless noted
FIRST_X      = 0.30                                     # first NMOS Activ
PMOS_SHIFT   = 0.05                                     # PMOS Activ past its NMOS, first gates in line
FINGER_SPACE = 0.38                                     # finger pitch less L
ACTIV_EXTRA  = 0.30                                     # Activ past ng finger pitches
NMOS_MID     = (NMOS_ACTIV_BOTTOM + NMOS_ACTIV_TOP) / 2  # bridges and column vias
PMOS_MID     = (PMOS_ACTIV_BOTTOM + PMOS_ACTIV_TOP) / 2
TRACK_Y      = 1.60                                     # Metal2 track in the gap
GAP_PAD      = [1.24, 1.96]                             # Metal2 pad along a gate link
PIN_PITCH    = 0.48
PIN_OFFSET   = 0.24
OE_N_STUB    = [4.50, 6.50]                             # cell y, OE_N pin stub
TRUNK_Y      = HALF_HEIGHT                              # cell y, Metal4 OE_N trunk
GATE_SHIFT   = 0.10                                     # OE_N link left of its gate
LINK_WIDTH   = 0.21                                     # Metal1 link, as wide as a Via1 pad
LANE_PAD     = 0.26                                     # Metal1 under a lane Via1, M1.d
REACH        = VIA_SIZE / 2 + VIA_ENDCAP                # via centre to a wire's end

# grid x within lo..hi, nearest the middle
def grid_within(canvas, lo, hi, what)
  k1 = ((lo - PIN_OFFSET) / PIN_PITCH - 1e-6).ceil
  k2 = ((hi - PIN_OFFSET) / PIN_PITCH + 1e-6).floor
  raise "#{canvas.name}: no pin grid x for #{what} in #{lo.round(3)}..#{hi.round(3)}" if k2 < k1
  mid = (lo + hi) / 2
  (k1..k2).map { |k| (PIN_OFFSET + PIN_PITCH * k).round(3) }.min_by { |x| (x - mid).abs }
end

def finger(dev, k)
  Route.nearest((dev.gates[k][0] + dev.gates[k][1]) / 2)
end

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

# PMOS Activ follows its NMOS, pulled left where the gap to the last PMOS
# would fall between the pSD merge and clear gaps (pSD.b)
def place(canvas)
  d = {}
  [:bottom, :top].each do |half|
    x_n    = FIRST_X
    p_edge = nil
    SLOTS.each do |key, n_spec, p_spec|
      if key == :inv_oe && half == :top
        x_n = Route.up(x_n + n_spec[:ng] * (n_spec[:l] + FINGER_SPACE) + ACTIV_EXTRA + DEVICE_SPACE)
        next
      end
      n = Rows.nmos(canvas, x: x_n, half: half, **n_spec)
      x_p = [n.act_left + PMOS_SHIFT, PMOS_MARGIN].max
      if p_edge
        x_p = [x_p, p_edge + DEVICE_SPACE].max
        gap = x_p - p_edge
        x_p = Route.up(p_edge + PSD_MERGE_GAP) if gap > PSD_MERGE_GAP + 1e-9 && gap < PSD_CLEAR_GAP - 1e-9
      end
      p = Rows.pmos(canvas, x: Route.nearest(x_p), half: half, **p_spec)
      d[[key, half]] = [n, p]
      p_edge = p.act_right
      x_n    = Rows.after(n)
    end
  end
  d
end

#------------------------------------------------------------------------------
# Wiring of one half
#------------------------------------------------------------------------------

def strap(canvas, dev, columns)
  columns.each do |k|
    Route.vwire(canvas, :metal1, dev.columns[k], dev.rail_y, dev.nmos? ? NMOS_MID : PMOS_MID,
                STRAP_WIDTH, dev.half)
  end
end

def bridge(canvas, left, k1, right, k2)
  c = CUT_SIZE / 2
  canvas.box(:metal1, left.columns[k1] - c, left.act_bottom, right.columns[k2] + c, left.act_top, left.half)
  Route.nearest((left.columns[k1] + right.columns[k2]) / 2)
end

# Via1 on a column or bridge at the lane middle, over a Metal1 pad as tall
# as the lane (M1.d); the Metal2 wire that lands on it covers the via
def lane_via(canvas, dev, x)
  y = dev.nmos? ? NMOS_MID : PMOS_MID
  canvas.box(:metal1, x - LANE_PAD / 2, dev.act_bottom, x + LANE_PAD / 2, dev.act_top, dev.half)
  Route.via(canvas, 1, x, y, dev.half, lower: nil, upper: nil)
  y
end

# Metal2 wire between two points of one half, run past each end by a via's
# reach where a via sits there (:via) or by half its width at a corner
def m2_join(canvas, half, x1, y1, x2, y2, ends = [:via, :via])
  past = ends.map { |e| e == :via ? REACH : METAL_WIDTH / 2 }
  if (y1 - y2).abs < 1e-9
    past = past.reverse if x1 > x2
    Route.hwire(canvas, :metal2, [x1, x2].min - past[0], [x1, x2].max + past[1], y1, METAL_WIDTH, half)
  else
    past = past.reverse if y1 > y2
    Route.vwire(canvas, :metal2, x1, [y1, y2].min - past[0], [y1, y2].max + past[1], METAL_WIDTH, half)
  end
end

# gate bars of an NMOS and its PMOS, run out to x and joined there by a
# Metal1 link across the gap
def gate_link(canvas, n, p, x)
  [n, p].each do |dev|
    Rows.gate_bar(canvas, dev)
    Rows.extend_gate_bar(canvas, dev, x) if x < dev.gates.first[0] || x > dev.gates.last[1]
  end
  Route.vwire(canvas, :metal1, x, NMOS_GATE_Y - CUT_SIZE / 2, PMOS_GATE_Y + CUT_SIZE / 2, LINK_WIDTH, n.half)
end

# Metal2 pad along a gate link with its Via1 on the track
def link_pad(canvas, x, half)
  Route.via(canvas, 1, x, TRACK_Y, half, lower: :y, upper: nil)
  Route.vwire(canvas, :metal2, x, GAP_PAD[0], GAP_PAD[1], METAL_WIDTH, half)
end

# inverter drains on bars over both lanes and a Metal2 pin between them
def driver_out(canvas, n, p, name, lo)
  nbar = Rows.columns_to_bar(canvas, n, [n.columns[1], n.columns[3]], n.drain_y, n.drain_y, DRAIN_BAR_WIDTH)
  pbar = Rows.columns_to_bar(canvas, p, [p.columns[1], p.columns[3]], p.drain_y, p.drain_y, DRAIN_BAR_WIDTH)
  x1 = [nbar[0], pbar[0], lo].max + METAL_WIDTH / 2
  x2 = [nbar[2], pbar[2]].min - METAL_WIDTH / 2
  x  = grid_within(canvas, x1, x2, name)
  ya, yb = canvas.y(n.half, NMOS_DRAIN_Y), canvas.y(n.half, PMOS_DRAIN_Y)
  Route.pin(canvas, :metal2, name, x - METAL_WIDTH / 2, [ya, yb].min, x + METAL_WIDTH / 2, [ya, yb].max)
  x
end

def wire_half(canvas, d, half, line)
  h = half
  n_drv_p, p_drv_p = d[[:drv_p, h]]
  n_oe,    p_oe    = d[[:oe, h]]
  n_dat_a, p_dat_a = d[[:dat_a, h]]
  n_dat_o, p_dat_o = d[[:dat_o, h]]
  n_oe_n,  p_oe_n  = d[[:oe_n, h]]
  n_drv_n, p_drv_n = d[[:drv_n, h]]
  x = {}

  # rails
  [[n_drv_p, [0, 2]], [n_dat_a, [1]], [n_dat_o, [0]], [n_oe_n, [1]], [n_drv_n, [0, 2]],
   [p_drv_p, [0, 2]], [p_oe, [0]], [p_dat_a, [1]], [p_dat_o, [0]], [p_drv_n, [0, 2]]].each do |dev, ks|
    strap(canvas, dev, ks)
  end

  # series and parallel joins
  bridge(canvas, n_oe, 1, n_dat_a, 0)
  x_nb = bridge(canvas, n_dat_o, 1, n_oe_n, 0)
  x_pb = bridge(canvas, p_oe, 1, p_dat_a, 0)
  bridge(canvas, p_dat_o, 1, p_oe_n, 0)

  # gate links
  x[:na]   = finger(n_drv_p, 2)
  x[:oe]   = finger(n_oe, 0)
  x[:oe_n] = Route.nearest(finger(n_oe_n, 0) - GATE_SHIFT)
  x[:no]   = finger(n_drv_n, 0)
  gate_link(canvas, n_drv_p, p_drv_p, x[:na])
  gate_link(canvas, n_oe, p_oe, x[:oe])
  gate_link(canvas, n_oe_n, p_oe_n, x[:oe_n])
  gate_link(canvas, n_drv_n, p_drv_n, x[:no])

  # DAT: both data gates on one bar per lane, pin on the link
  [n_dat_a, n_dat_o, p_dat_a, p_dat_o].each { |dev| Rows.gate_bar(canvas, dev) }
  Rows.join_gate_bars(canvas, [n_dat_a, n_dat_o])
  Rows.join_gate_bars(canvas, [p_dat_a, p_dat_o])
  x[:dat] = grid_within(canvas, finger(n_dat_a, 0) + LINK_WIDTH / 2, finger(n_dat_o, 0) - LINK_WIDTH / 2,
                        "DAT_#{line}")
  Route.vwire(canvas, :metal1, x[:dat], NMOS_GATE_Y - CUT_SIZE / 2, PMOS_GATE_Y + CUT_SIZE / 2, LINK_WIDTH, h)
  Route.via(canvas, 1, x[:dat], TRACK_Y, h, lower: :y, upper: nil)
  ya, yb = canvas.y(h, GAP_PAD[0]), canvas.y(h, GAP_PAD[1])
  Route.pin(canvas, :metal2, "DAT_#{line}", x[:dat] - METAL_WIDTH / 2, [ya, yb].min,
            x[:dat] + METAL_WIDTH / 2, [ya, yb].max)

  # NA: NAND output down the NMOS column, over the PMOS lane to the
  # PMOS join, and along the gap track to the driver's last finger
  xc = n_oe.columns[0]
  lane_via(canvas, n_oe, xc)
  lane_via(canvas, p_oe, x_pb)
  m2_join(canvas, h, xc, NMOS_MID, xc, PMOS_MID, [:via, :corner])
  m2_join(canvas, h, xc, PMOS_MID, x_pb, PMOS_MID, [:corner, :via])
  m2_join(canvas, h, x[:na], TRACK_Y, xc, TRACK_Y, [:via, :corner])
  Route.via(canvas, 1, x[:na], TRACK_Y, h, lower: :y, upper: nil)

  # NO: NOR output up from the NMOS join, over the PMOS lane past the
  # series PMOS drain, and down to the driver's first finger
  lane_via(canvas, n_dat_o, x_nb)
  lane_via(canvas, p_oe_n, p_oe_n.columns[1])
  m2_join(canvas, h, x_nb, NMOS_MID, x_nb, PMOS_MID, [:via, :corner])
  m2_join(canvas, h, x_nb, PMOS_MID, x[:no], PMOS_MID, [:corner, :corner])
  m2_join(canvas, h, x[:no], PMOS_GATE_Y, x[:no], PMOS_MID, [:via, :corner])
  Route.via(canvas, 1, x[:no], PMOS_GATE_Y, h, lower: :y, upper: nil)

  # OE and OE_N pads for the Metal3 risers
  link_pad(canvas, x[:oe], h)
  link_pad(canvas, x[:oe_n], h)

  # driver outputs
  driver_out(canvas, n_drv_p, p_drv_p, "P_EN_#{line}", 0)
  driver_out(canvas, n_drv_n, p_drv_n, "N_EN_N_#{line}", x[:no] + REACH + METAL_SPACE)
  x
end

#------------------------------------------------------------------------------
# OE inverter and cross wiring
#------------------------------------------------------------------------------

def wire_cross(canvas, d, xs)
  n, p = d[[:inv_oe, :bottom]]
  strap(canvas, n, [0])
  strap(canvas, p, [0])

  # OE_N: inverter gate link on the pin grid, riser to the upper half's stub
  x_in = grid_within(canvas, n.gates[0][0], n.gates[0][1], "OE_N")
  gate_link(canvas, n, p, x_in)
  link_pad(canvas, x_in, :bottom)
  Route.pin(canvas, :metal2, "OE_N", x_in - METAL_WIDTH / 2, OE_N_STUB[0], x_in + METAL_WIDTH / 2, OE_N_STUB[1])
  lo, hi = canvas.y(:bottom, TRACK_Y), OE_N_STUB[0] + REACH
  [lo, hi].each { |y| Route.via(canvas, 2, x_in, y, nil, lower: nil, upper: nil) }
  Route.vwire(canvas, :metal3, x_in, lo - REACH, hi + REACH, METAL_WIDTH)

  # OE_N: riser through both halves' links, Metal4 trunk to the inverter
  x_r = xs[:bottom][:oe_n]
  riser(canvas, x_r)
  [x_in, x_r].each { |x| Route.via(canvas, 3, x, TRUNK_Y, nil, lower: nil, upper: nil) }
  Route.hwire(canvas, :metal4, x_in - REACH, x_r + REACH, TRUNK_Y, METAL_WIDTH)

  # OE: inverter drains on one Metal2 column, Metal3 along the track to
  # the riser through both halves' OE links
  xc = n.columns[1]
  lane_via(canvas, n, xc)
  lane_via(canvas, p, p.columns[1])
  m2_join(canvas, :bottom, xc, NMOS_MID, xc, PMOS_MID, [:via, :corner])
  m2_join(canvas, :bottom, xc, PMOS_MID, p.columns[1], PMOS_MID, [:corner, :via])
  x_r = xs[:bottom][:oe]
  riser(canvas, x_r)
  Route.via(canvas, 2, xc, TRACK_Y, :bottom, lower: nil, upper: nil)
  Route.hwire(canvas, :metal3, xc - REACH, x_r, TRACK_Y, METAL_WIDTH, :bottom)
end

# Metal3 from the lower half's gate link pad to the upper one's
def riser(canvas, x)
  ys = [canvas.y(:bottom, TRACK_Y), canvas.y(:top, TRACK_Y)]
  ys.each { |y| Route.via(canvas, 2, x, y, nil, lower: nil, upper: nil) }
  Route.vwire(canvas, :metal3, x, ys.min - REACH, ys.max + REACH, METAL_WIDTH)
end

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

def draw(canvas)
  d  = place(canvas)
  xs = { bottom: wire_half(canvas, d, :bottom, "P"), top: wire_half(canvas, d, :top, "M") }
  [:oe, :oe_n].each do |key|
    unless (xs[:bottom][key] - xs[:top][key]).abs < 1e-6
      raise "#{canvas.name}: #{key} links of the two halves are not on one x"
    end
  end
  wire_cross(canvas, d, xs)
  d.values.flatten.map { |dev| dev.act_right + (dev.nmos? ? DEVICE_MARGIN : PMOS_MARGIN) }.max
end

canvas = Template.fit("oms_predrv", 100) { |trial| draw(trial) }
canvas.write
puts format("oms_predrv: %.2f um wide, %.2f um2", canvas.width, canvas.width * CELL_HEIGHT)
