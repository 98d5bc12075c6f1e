from .reader import parse
