"""Parts, registered under the catalogue's names"""


def register() -> list[str]:
    from ..catalogue import NAMES
    return list(NAMES)
