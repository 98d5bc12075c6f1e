def _literal(value):
    return f"{value:g}"


class _Control:
    pass
