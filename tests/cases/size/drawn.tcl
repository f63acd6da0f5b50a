# Drawn sizes for the sizing tests
set drawn {
    MT    {w 4     l 2    m 8}
    MI1   {l 1     m 1}
    MI2   {l 1     m 1}
    RH    {w 0.35  m 1}
}
