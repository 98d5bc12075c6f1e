from ..paths.chain import INPUT_PORT
