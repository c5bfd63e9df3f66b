import receiver
import spice


def main():
    code = receiver.trimmed_code()
    at_code, disabled, residual_db = receiver.residual(code)
    spice.emit("response_code_mv", 1e3 * at_code)
    spice.emit("response_disabled_mv", 1e3 * disabled)
    spice.emit("residual_db", residual_db)


if __name__ == "__main__":
    spice.main("residual", main)
