from pathlib import Path


class CodeError(Exception):
    pass


def read_codes(path):
    """Codes of a code file, one per line from 0 to 8, with '#' lines as comments."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"code file {path} does not exist")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        try:
            code = int(line)
        except ValueError:
            raise CodeError(f"line {number} of {path} is not a code: {line!r}") from None
        if not 0 <= code <= 8:
            raise CodeError(f"line {number} of {path} holds {code}, outside 0 to 8")
        codes.append(code)
    if not codes:
        raise CodeError(f"code file {path} holds no codes")
    return codes


def write_codes(path, codes, comment):
    lines = [f"# {text}" for text in comment.splitlines()]
    lines += [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")
