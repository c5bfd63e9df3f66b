import receiver
import spice


def main():
    code = receiver.trimmed_code()
    injector, ideal = receiver.residuals_with_ideal(code)
    receiver.emit_residual(*injector)
    receiver.emit_residual(*ideal, prefix="ideal_")


if __name__ == "__main__":
    spice.main("residual", main)
