# KLayout (Ruby) metal fill for a tiled instance, written to build/ only.
#   klayout -b -r bench/signoff_fill.rb -rd input=IN.gds -rd output=OUT.gds -rd top=CELL -rd report=DENS.txt ?-rd fill=0?
# (fill=0: boundary only, to check the unfilled cell; -rd merged=M.gds: also write the DRC copy)
# Per layer li1, met1..met5: square fill shapes (the kit's fill datatype, which the density
# deck met_min_ca_density.lydrc counts) on a grid, kept a clearance away from every drawn
# shape of the same layer and from the cell edge; only where the layer's density is below
# the target. Also draws the boundary layer 235/4 (the deck's chip_boundary) = cell bbox.
# DENS.txt: "layer drawn_density filled_density" per layer (fractions of the bbox).
# Fill rules used (sky130 periphery rules, fill shapes): square size, spacing, clearance
# in um; conservative values, every fill square also clears the cell edge.
ly = RBA::Layout.new
ly.read($input)
top = $top ? ly.cell($top) : ly.top_cell
raise "no top cell #{$top}" unless top
dbu = ly.dbu
bbox = top.bbox
# layer -> [drawing wildcard datatypes counted by the deck, fill layer/datatype, size, space, clearance, target,
#           cap: the density a full grid of fill may not push the layer past (5 % under the kit window's
#           maximum); over it, every k-th square is kept so the layer lands half way from target to cap]
LAYERS = [
  ["li1", 67, [56, 28], 2.0, 0.5, 0.5, 0.45, 0.55],
  ["met1", 68, [36, 28], 3.0, 0.8, 1.0, 0.45, 0.55],
  ["met2", 69, [41, 28], 3.0, 0.8, 1.0, 0.45, 0.55],
  ["met3", 70, [34, 28], 4.0, 1.0, 1.5, 0.45, 0.55],
  ["met4", 71, [51, 28], 4.0, 1.0, 1.5, 0.45, 0.55],
  ["met5", 72, [59, 28], 5.0, 1.6, 2.0, 0.45, 0.71],
]
def drawn(ly, top, num)
  r = RBA::Region.new
  ly.layer_indexes.each do |li|
    info = ly.get_info(li)
    next unless info.layer == num
    next if [5, 10, 44].include?(info.datatype) # labels, ?, vias: not metal (as the deck's wildcard)
    r += RBA::Region.new(top.begin_shapes_rec(li))
  end
  r.merged
end
area = bbox.width.to_f * bbox.height.to_f
out = File.open($report, "w")
out.puts "# layer drawn filled (density over the cell bbox #{bbox.width * dbu} x #{bbox.height * dbu} um)"
LAYERS.each do |name, num, fl, size, space, clear, target, cap|
  d = drawn(ly, top, num)
  dd = d.area.to_f / area
  fidx = ly.layer(fl[0], fl[1])
  fill = RBA::Region.new
  if dd < target && $fill != "0"
    keep = RBA::Region.new(bbox.enlarged(-(clear / dbu).round, -(clear / dbu).round)) - d.sized((clear / dbu).round)
    s = (size / dbu).round
    p = ((size + space) / dbu).round
    x0 = bbox.left + (clear / dbu).round
    y0 = bbox.bottom + (clear / dbu).round
    squares = RBA::Region.new
    x = x0
    while x + s <= bbox.right
      y = y0
      while y + s <= bbox.top
        squares.insert(RBA::Box.new(x, y, x + s, y + s))
        y += p
      end
      x += p
    end
    # whole squares inside the allowed area only
    fill = squares.inside(keep)
    # a layer whose drawn metal is already near the target (the metal4 supply rails of issue 26,
    # 36.8 % drawn in tst_tx_s4_l1) would overshoot the kit window with a full grid
    if dd + fill.area.to_f / area > cap
      k = (fill.area.to_f / ((0.5 * (target + cap) - dd) * area)).ceil
      thin = RBA::Region.new
      i = 0
      fill.each { |b| thin.insert(b) if i % k == 0; i += 1 }
      fill = thin
    end
    top.shapes(fidx).insert(fill)
  end
  fd = (d + fill).area.to_f / area
  out.puts format("%s %.4f %.4f", name, dd, fd)
end
# boundary for the density deck
top.shapes(ly.layer(235, 4)).insert(bbox)
out.close
ly.write($output)
# verification copy: fill squares also drawn on the drawing datatype (20), so that the kit's DRC
# deck (which reads only X/20 for the metals) checks their width, spacing and area against the metal
if $merged
  LAYERS.each do |name, num, fl, *rest|
    fidx = ly.layer(fl[0], fl[1])
    top.shapes(ly.layer(num, 20)).insert(RBA::Region.new(top.shapes(fidx)))
  end
  ly.write($merged)
end
