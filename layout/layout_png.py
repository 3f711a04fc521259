# run as klayout -zz -rd gds=FILE -rd png=FILE -r layout/layout_png.py
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 1100)
