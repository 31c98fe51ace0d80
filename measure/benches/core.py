"""Phase margin of the drawn core alone in the gain-1.5 loop."""

from measure.benches import loop

if __name__ == "__main__":
    loop.main("core.raw")
