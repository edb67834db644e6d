# encoding: utf-8
#==============================================================================
# tech.rb                Kit layers and the drawing canvas
#==============================================================================

require "fileutils"

#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------

LAYERS = {
  activ:       [1,  0],
  gatpoly:     [5,  0],
  cont:        [6,  0],
  metal1:      [8,  0],
  metal2:      [10, 0],
  psd:         [14, 0],
  via1:        [19, 0],
  via2:        [29, 0],
  metal3:      [30, 0],
  nwell:       [31, 0],
  thickgateox: [44, 0],
  via3:        [49, 0],
  metal4:      [50, 0],
  via4:        [66, 0],
  metal5:      [67, 0],
  topvia1:     [125, 0],
  topmetal1:   [126, 0],
}

PIN_DATATYPE   = 2
TEXT_DATATYPE  = 25
METALS         = [:metal1, :metal2, :metal3, :metal4, :metal5]
VIAS           = [:via1, :via2, :via3, :via4]

#------------------------------------------------------------------------------
# Grid and site
#------------------------------------------------------------------------------

DBU            = 0.001    # um
GRID           = 0.005    # um
SITE_WIDTH     = 0.48     # um
CELL_HEIGHT    = 7.56     # um
HALF_HEIGHT    = 3.78     # um
TECHNOLOGY     = "sg13g2"
DEVICE_LIBRARY = "SG13_dev"

#------------------------------------------------------------------------------
# Canvas
#------------------------------------------------------------------------------

# Local coordinates are those of the bottom half; the top half is its mirror
# about y = 3.78, so one placement rule serves both halves.
class Canvas
  attr_reader :layout, :top, :name, :width, :placed

  def initialize(name, width)
    sites = width / SITE_WIDTH
    unless width > 0 && (sites - sites.round).abs < 1e-6
      raise ArgumentError, "#{name}: width #{width} is not a multiple of #{SITE_WIDTH}"
    end
    @name   = name
    @width  = width
    @layout = RBA::Layout.new
    @layout.dbu             = DBU
    @layout.technology_name = TECHNOLOGY
    @top    = @layout.create_cell(name)
    @placed = []
  end

  def layer(key, datatype = nil)
    layer, base = LAYERS.fetch(key)
    @layout.layer(layer, datatype || base)
  end

  def self.snap(value)
    steps = value / GRID
    unless (steps - steps.round).abs < 1e-6
      raise ArgumentError, "coordinate #{value} is off the #{GRID} um grid"
    end
    steps.round * GRID
  end

  def y(half, value)
    case half
    when nil, :bottom then value
    when :top         then CELL_HEIGHT - value
    else raise ArgumentError, "unknown half #{half.inspect}"
    end
  end

  def dbox(half, x1, y1, x2, y2)
    ya, yb = y(half, y1), y(half, y2)
    RBA::DBox.new(*[x1, ya, x2, yb].map { |v| Canvas.snap(v) })
  end

  # box in local coordinates of a half (nil draws in cell coordinates)
  def box(key, x1, y1, x2, y2, half = nil, datatype = nil)
    shape = dbox(half, x1, y1, x2, y2)
    if shape.width <= 0 || shape.height <= 0
      raise ArgumentError, "#{@name}: empty #{key} box #{shape}"
    end
    @top.shapes(layer(key, datatype)).insert(shape)
    shape
  end

  # every shape of a layer less a box in local coordinates of a half
  def clear(key, x1, y1, x2, y2, half = nil)
    shapes = @top.shapes(layer(key))
    cut    = RBA::Region.new(dbox(half, x1, y1, x2, y2).to_itype(DBU))
    rest   = RBA::Region.new(shapes) - cut
    shapes.clear
    shapes.insert(rest)
  end

  def text(key, string, x, yy, half = nil)
    at = RBA::DTrans.new(Canvas.snap(x), Canvas.snap(y(half, yy)))
    @top.shapes(layer(key, TEXT_DATATYPE)).insert(RBA::DText.new(string, at))
  end

  # rotation is one of RBA::DTrans::R0, R90, R180, R270, applied before
  # the shift to (x, yy)
  def instance(cell, x, yy, half = nil, rotation = RBA::DTrans::R0)
    trans = RBA::DTrans.new(RBA::DVector.new(x, yy)) * rotation
    if half == :top
      trans = RBA::DTrans.new(RBA::DTrans::M0, RBA::DVector.new(0, CELL_HEIGHT)) * trans
    end
    @top.insert(RBA::DCellInstArray.new(cell.cell_index, trans))
  end

  def pcell(device, params)
    cell = @layout.create_cell(device, DEVICE_LIBRARY, params)
    if cell.nil? || cell.bbox.empty?
      raise "#{@name}: #{DEVICE_LIBRARY} #{device} #{params} drew nothing " \
            "(KLAYOUT_PATH must hold the kit and the file must be UTF-8)"
    end
    cell
  end

  def gds_path
    folder = ENV.fetch("OMS_GDS_DIR", "build/gds")
    File.join(folder, "#{@name}.gds")
  end

  def write
    path = gds_path
    FileUtils.mkdir_p(File.dirname(path))
    options = RBA::SaveLayoutOptions.new
    options.write_context_info = false
    @layout.write(path, options)
    puts "#{@name}: wrote #{path}"
    path
  end
end
