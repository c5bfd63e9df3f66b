import receiver
import spice


def main():
    receiver.trimmed_code()


if __name__ == "__main__":
    spice.main("trim", main)
