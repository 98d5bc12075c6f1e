def port():
    from ..paths import chain
    return chain.INPUT_PORT
