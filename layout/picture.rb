# A picture of a GDS file with the kit's layer colours, for the datasheet
#   klayout -b -r layout/picture.rb -rd gds=FILE -rd lyp=COLOURS -rd png=PICTURE

view = RBA::LayoutView::new
view.load_layout($gds, true)
view.max_hier
view.load_layer_props($lyp) if $lyp && File.exist?($lyp)
view.zoom_fit
view.save_image($png, 900, 1200)
