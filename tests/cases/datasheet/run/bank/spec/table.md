| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Kvco ratio of the extracted bank | at most 1.25 | 1.1 |  | typical | 1.1 | 1.1 | met |
