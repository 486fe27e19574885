def peak():
    from kabis import high

    return high.X
