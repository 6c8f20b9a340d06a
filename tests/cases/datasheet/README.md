# Stand-in project

```
  iref -> [bias] -> [core] -> [buffer] -> clkp, clkn
```
