# csdac9 datasheet

The csdac9 part as an earlier run left it.

## Specification

| Row | Limit |
|---|---|
| inl | at most 0.5 |

# strdac16 datasheet

The strdac16 part as an earlier run left it.

# csdac6s datasheet

The csdac6s part as an earlier run left it.
