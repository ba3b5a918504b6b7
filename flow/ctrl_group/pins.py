import argparse

import klayout.db as db

# pin purpose (16) to drawing purpose (20) of met1 to met5
METALS = (68, 69, 70, 71, 72)


def draw_pins(source, target):
    """Copy the top cell's pin shapes onto drawn metal.

    The flow writes a DEF pin only on the pin purpose, and the router's wire may end short of the pin's
    label, so a checker that reads drawn metal alone would leave the port open.
    """
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    for metal in METALS:
        pins = layout.find_layer(metal, 16)
        if pins is None:
            continue
        drawn = layout.layer(metal, 20)
        region = db.Region(top.shapes(pins))
        top.shapes(drawn).insert(region)
    layout.write(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    draw_pins(args.source, args.target)


if __name__ == "__main__":
    main()
