import receiver
import spice


def main():
    code = receiver.trimmed_code()
    at_code, disabled, residual_db = receiver.residual(code)
    receiver.emit_residual(at_code, disabled, residual_db)


if __name__ == "__main__":
    spice.main("residual", main)
