from ..helpers import tidy
