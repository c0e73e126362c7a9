# Routed sequencer to PNG, called by flow/danpong_sequencer.tcl with gds, layers and png
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
