set sizes(vrefp) 0.644
