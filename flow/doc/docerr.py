"""The one error type of the doc generator: its text is 'file: cause' (or 'file:line: cause')."""


class DocError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise DocError(f"{path}: cannot read ({e.strerror})")
