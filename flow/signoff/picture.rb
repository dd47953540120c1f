# KLayout batch picture (klayout -zz -r picture.rb -rd input= -rd output= -rd lyp= -rd size=)
# Ruby only because KLayout has no Tcl binding; kept minimal on purpose.
lv = RBA::LayoutView::new
lv.load_layout($input, 0)
lv.load_layer_props($lyp) if $lyp && File.exist?($lyp)
lv.max_hier
lv.zoom_fit
n = ($size || "480").to_i
lv.save_image($output, n, n)
