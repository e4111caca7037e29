X{{NAME}} {{D}} {{G}} {{S}} {{B}} {{MODEL}} w={{W}} l={{L}} {{PARAMS}}
