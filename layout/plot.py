# Preamplifier layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "36/0", "31/0", "128/0"]


def main(source, picture):
    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(KIT)

    # Show the main layers only
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = node.source.split("@")[0] in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    view.save_image_with_options(picture, 800, 780, 0, 0, 0, db.DBox(), False)
    print(f"plot: {picture}, {os.path.getsize(picture) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
