# ----------------------------------------------------------------------------
# render_png.py: plot of the drawn array for the datasheet
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=GDS -rd png=PNG -r render_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
# diffusion, poly, metal 3 and metal 5 as drawn; the rest hidden
keep = {(65, 20), (66, 20), (70, 20), (72, 20)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in keep
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("cell-box-visible", "false")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.save_image(png, 470, 760)
